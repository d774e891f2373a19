# VGB's excursion in a quiet wake: attempt 4

The drive's high-current NMOS sources were given their own ground pin, VSSO, routed apart from the
replica's ground, which removed the 2 mV that the drive's 7 mA had added to its own target. With the
loop then compensated, VGB still moves 2.2 to 3.2 mV in the wake bench's quiet wake and 1.9 to 3.8 mV
in the wakecold bench's (signoff sim at the four corners, extracted blocks), and returns within 1.2 mV
of its DC value 20 ns after READY. The analysis is in the design notes, sections "The wake judged
against the awake circuit's DC" and "VGB's excursion in a quiet wake".
