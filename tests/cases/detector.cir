Known answer: detector test-pad levels, 100 mV (zero, detector off), 102 mV (zero), 350 mV (tone on)
* Edges of 10 ns; the windows of the test sit on the flat parts, one more straddles the first edge.
Vt test 0 pwl(0 0.1 1u 0.1 1.01u 0.102 2u 0.102 2.01u 0.35 3u 0.35)
Rt test 0 1Meg
.control
set wr_singlescale
set wr_vecnames
tran 1n 3u 0 20n
wrdata det.txt v(test)
.endc
.end
