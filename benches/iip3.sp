LNVGA iip3: two tones at 1.00 and 1.01 GHz at maximum gain
.include ../design/lnvga.spice
.include common/fixture.inc
.include common/static_on.inc
vvc vctrl 0 dc 0

* -30 dBm available per tone: 20 mV of EMF each behind 50 ohm
vsrc1 src mid sin(0 20m 1.00G)
vsrc2 mid 0 sin(0 20m 1.01G)

.control
set num_threads=1
save v(xdut.vout_p) v(xdut.vout_n)
tran 5p 220n 0 5p
let vout = v(xdut.vout_p) - v(xdut.vout_n)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vout
.endc
.end
