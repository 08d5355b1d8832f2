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
* benches/iip3.py reads the tones from 120 ns on, so only from there are the steps held to 5 ps.
* Before, while the tones settle, the truncation-error control sets them. With no tmax given,
* ngspice caps the step at tstep, or at a fiftieth of the record while nostepsizelimit is set,
* and reads the variable again when the run resumes.
set nostepsizelimit
stop when time = 120n
tran 5p 220n
unset nostepsizelimit
resume
let vout = v(xdut.vout_p) - v(xdut.vout_n)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vout
.endc
.end
