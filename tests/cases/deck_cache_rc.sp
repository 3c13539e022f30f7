* deck cache case: an RC step, written to the run folder's data file
.include @INC@
.temp @TEMP@
V1 in 0 pwl(0 0 1n 1)
R1 in out 1k
C1 out 0 {cload}
.control
set wr_singlescale
set wr_vecnames
tran 10p 5n
meas tran vxa_0_0 find v(out) at=5n
wrdata @OUT@ v(out)
quit
.endc
.end
