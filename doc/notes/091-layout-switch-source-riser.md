# Power-down switch source riser too close to its gate contact

In the same run as note 090, both decks flagged metal1 spacing at the
power-down switch (KLayout m1.2 once at (132.465, -31.535), Magic met1.2 at 8
places). The switch's source strip ran straight down in metal1 to the
VSS_BOTTOM strap and passed 0.05 um from the metal1 of the bottom gate contact
row. The switch is only 1 um wide, so its strips sit right beside the gate
contacts.

The source now leaves the strip sideways in metal1 at the row centre, 0.45 um
to the right, and drops to VSS_BOTTOM from there. The drop is clear of the
gate contact and of the Rz dummy strip beside it. The run of note 090 is
clean at this place in both decks.
