# Slew limiters of 0.42/20 stop every bench at ss_cold

With the lane slew limited by four nfet_01v8 of 0.42/20 in series, every
whole-IP bench at ss_cold stopped before its first time step ("Transient op
failed, timestep too small" in power_up, enable and lanes, and in the
mirror's own DC bench), while tt, ff_hot and fs_hot_lowv ran
(`signoff sim signoff/akabiastree.toml power_up --corner ss_cold
--schematic`, commit 1288622).

The kit's bin for W = 0.42, L = 20 (nshort_model.41, and pshort_model.41 for
the pfet) has Pclm = 1.285 - 1.280 - 1.636 + 1.632 after its L, W and W*L
terms, about +0.001, and the ss corner at -40 C takes it below zero
(-0.0043 for the nfet, -0.0010 for the pfet). ngspice's own check reports
that as fatal. signoff runs ngspice with that check off, so the device is
simulated with the negative value, and the operating point did not converge.
With the stack made of 0.42/8 devices, whose Pclm stays positive, it did.

Fix: the slew limiters are no longer of that bin. They are now lvt devices
of 1/4 with their gates on MIN and NC (note 170), and the bench runs at
ss_cold again. The cascode hold's pull-up (XMhold_pull) and the bias core's
start-up pull-ups (XMpull_u1, XMpull_u2) are pfet_01v8 of 0.42/20 as well.
They run at ss_cold today, but ngspice run without signoff's start-up file
(its model check on) stops on them at ss_cold, so a scratch deck at that
corner must be run with the start-up file that signoff writes.
