# VGB's excursion in a quiet wake: attempt 2

A symmetric NMOS-pair OTA with a pre-settle switch (bias block bench, schematic). It held a 50 mV input
step to 1.3 to 1.8% at tt, but the switch's charge moved VGB by 1 to 4.5 mV in plain wakes, it did not
work at ss_cold, and its unswitched mirrors leaked 33 uA in power-down at ff_hot. It was dropped.
Recorded in the design notes, section "Gate-bias drive: three attempts".
