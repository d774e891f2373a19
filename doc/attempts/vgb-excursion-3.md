# VGB's excursion in a quiet wake: attempt 3

The NMOS lvt pair with power-switched mirrors, an output switch with half-size dummies and a 58 pF
pre-settle load, then the fixes of its review: the switch kept at 150 N / 80 P um, a 0.5 kohm pin gate
and a 120 ohm zero. In the whole-macro wake bench VGB still moved 0.76 mV (tt) to 2.77 mV (ss_cold) in
a plain wake, and 1.9 to 3.6 mV once the drawn bias and the core's VSS network were in. Recorded in the
design notes, sections "Gate-bias drive: three attempts" and "Gate-bias drive after its review".
