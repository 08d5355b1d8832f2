LNVGA noise: noise figure at 1 GHz and maximum gain
.include ../design/lnvga.spice
.include common/fixture.inc
.include common/static_on.inc
vsrc src 0 dc 0 ac 1
vvc vctrl 0 dc 0
.options sparse

.control
set num_threads=1
noise v(xdut.vout_p, xdut.vout_n) vsrc lin 1 1G 1G 1
setplot noise1

* The source resistor is silent, so its 290 K noise is added here.
let f = 1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)
let nf_db = 10 * log10(f)
echo "nf_db = $&nf_db"
print all > contributions.txt

* noise figure over the band for the datasheet plots
noise v(xdut.vout_p, xdut.vout_n) vsrc lin 22 0.4G 2.5G 1
* a one-point noise run makes no integrated plot, so the band spectrum is noise2
setplot noise2
let nf_band_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
set wr_singlescale
set wr_vecnames
wrdata nf_band.txt nf_band_db
.endc
.end
