supply step into an RC load for the settling tests
* ==========================================================================
* settle_rc.sp  supply step into R1 then R2 parallel C1
* ==========================================================================
* The test puts .param edge ahead of these lines. With R1 = R2 the supply
* current starts at twice its final value, and tau = C1 R1 R2 / (R1 + R2).

.param vdd=1.8 start=1u

* Supply
Vdd   vdd  0    pwl(0 0 {start} 0 {start + edge} {vdd})

* Load
R1    vdd  mid  2k
R2    mid  0    2k
C1    mid  0    1n

.control
tran 10n 20u 0 10n
let idd   = -i(vdd) * 1000
let vce_1 = v(mid)
let vce_2 = v(vdd) - v(mid)
set wr_singlescale
set wr_vecnames
wrdata settle_rc.dat idd vce_1 vce_2
.endc
.end
