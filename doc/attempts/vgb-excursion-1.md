# VGB's excursion in a quiet wake: attempt 1

An OTA with a PMOS lvt input pair took VGB to the isolated IREF pin on every wake (bias block bench,
schematic, 150 pF coupling). It was dropped. Its tail took 20 ns to settle after a sleep, and the pair's
4 pF of gate kicked the pin by 37 mV at turn-on, which reached VGB as 3 to 30 mV. Recorded in the design
notes, section "Gate-bias drive: three attempts".
