# Trim clock stopped at the root by EN

With the IP powered down (EN low) the chip's clock can keep running, and
every CLK edge used to reach the clock tree and all 17 flip-flops of the
trim register. The register now has its own EN input, and CLK passes
through one instantiated kit cell, `sky130_fd_sc_hd__and2_1 clock_gate`,
with CLK on A and EN on B. In every and2 size of the kit, B drives the
n-channel transistor next to VGND, so with EN low a running CLK only charges
the A input and nothing behind the gate toggles. The clock tree is built on
the gate's output. The state is kept while EN is low, and RST_N still works.

| Port  | Direction | Function                                        |
|-------|-----------|-------------------------------------------------|
| CLK   | in        | register clock, rising edge                     |
| RST_N | in        | asynchronous reset to code 8                    |
| EN    | in        | IP enable, active high; low stops the clock     |
| LOAD  | in        | load CODE on the next rising edge               |
| CODE  | in [3:0]  | trim code                                       |
| SEL   | out [15:0]| one-hot tap select                              |

The gate opens and closes with CLK possibly high, so EN can cut a clock
pulse short or let one through late. Such an edge is harmless only with
LOAD low, when every flip-flop reloads its own value, so the datasheet must
ask that LOAD is held low around both edges of EN. For that reason EN is not
timed as a clocked input. The SDC gives it an unclocked input delay of 0,
which keeps check_setup clean, and a false path.

## Keeping the gate through the flow

Left alone, the flow's repair steps may swap the inputs of a commutative
cell, resize it or buffer its nets. logic/flow/clock_gate.tcl, sourced
before the floorplan's first repair, marks the gate and the CLK port's net
dont_touch, and the marks stay in the database for the later steps.
logic/flow.py reads the routed database and stops if the CLK port's net
reaches anything but the A pin of clock_gate. In the routed result it
reaches exactly that pin.

Because the gate is dont_touch, buffer_ports gives EN no port buffer, so
the IP's EN pin drives the B pin over its own route. The global router
placed one antenna diode (sky130_fd_sc_hd__diode_2) on that net. The flow
writes 6_final.v without physical-only masters, and it counts the diode
among them, so the routed netlist and its SPICE do not contain it. A
reverse-biased diode on EN does not change the logic.

## Supply current with EN low

A scratch ngspice deck at tt, 27 C, drove every input through 200 ohm with
2 ns edges (reltol 1e-4, gear) on build/logic/akb_trim.spice from the
routed netlist with 10 fF on every SEL output. It released reset, loaded
code 5, took EN low with LOAD low, then ran CLK at 50 MHz with LOAD high and
CODE at 10 for one microsecond.

| Case (VDD current averaged over 200 to 1200 ns) | Current |
|-------------------------------------------------|---------|
| EN low, CLK running at 50 MHz                   | 1.57 nA |
| EN low, CLK stopped                             | 1.60 nA |
| EN high, CLK running, one load (1240 to 1280 ns)| 19.7 uA |

The clock adds nothing that can be told apart from leakage. SEL8 was high
after reset, SEL5 after the load and through the whole EN-low window (SEL10
stayed below 7 uV), and the first load after EN rose again set SEL10.
