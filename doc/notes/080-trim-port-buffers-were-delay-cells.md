# Trim register's port buffers were delay cells

The first full run of the trim register through the stock flow (`make -C
$FLOW_HOME ... finish` with logic/flow/config.mk, before logic/flow.py
checked the GDS) routed clean by the router's count, 0 violations and 0
antenna violations. The flow's buffer_ports step had put a
sky130_fd_sc_hd__clkdlybuf4s15_1 on every port, 6 inputs and 16 outputs
(3_3_place_gp.log, RSZ-0027 and RSZ-0028). That is a delay cell, so every SEL
edge into the tap switches came through a slow buffer.

Magic's full sky130A deck (drc(full), front end included) on that GDS
reported 42 licon.8a errors ("poly overlap of poly contact < 0.08um in one
direction"). The four boxes we looked up in the routed database all lay
inside two of those delay cells, output16 and output20.

We now give the flow BUFFER_PORTS_ARGS = -buffer_cell
sky130_fd_sc_hd__buf_2. With plain buffers on the ports the same Magic deck
reports 0 errors, and logic/flow.py runs it on every GDS as
gds_drc_violations, so a delay cell that hold repair places later will show
up there too. The router and the flow's own KLayout deck (back end only) do
not look at rules inside a cell.
