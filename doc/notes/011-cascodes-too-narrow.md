# Mirror cascodes too narrow

At 40/1 the cascodes' V_DSAT was 0.13 to 0.17 V and the master cascode had
only 60 mV to spare at ff_hot. At 180/1.5 (12 fingers) V_DSAT is at most
0.117 V and the systematic error falls as well. A stronger VBC diode gave
more cascode room but pushed the master towards triode (0.25% error at
ff_hot), so the diode sets about 0.1 V over V_DSAT on the master.
