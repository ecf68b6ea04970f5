# Loop bench hid the INN gate from VR

The first loop bench broke the loop with an inductor and injected through a
capacitor at INN, so VR no longer carried the INN device's gate (about 3 pF of
a 1000 um2 pair device). That read about 1.5 deg optimistic. The loop bench
now injects a series voltage and a shunt current at the VR to INN junction in
two runs and combines them (benches/measure.py, `return_ratio`), which keeps
the load: 75.8 deg at tt against 77.1 deg before (`signoff sim ... loop
--corner tt`, schematic).
