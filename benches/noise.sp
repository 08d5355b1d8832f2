LNVGA noise: noise figure at 1 GHz and maximum gain
.include ../design/lnvga.spice
.include common/fixture.inc
.include common/static_on.inc
vsrc src 0 dc 0 ac 1
vvc vctrl 0 dc 0
.options sparse

.control
set num_threads=1
* the band maximum lives in the const plot, so it is made before any analysis
let nf_band_max_db = 0
noise v(xdut.vout_p, xdut.vout_n) vsrc lin 1 1G 1G 1
setplot noise1

* The source resistor is silent, so its 290 K noise is added here.
let f = 1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)
let nf_db = 10 * log10(f)
echo "nf_db = $&nf_db"
print all > contributions.txt

* noise figure over the band, 0.1 GHz steps, for the band row and the datasheet plots
noise v(xdut.vout_p, xdut.vout_n) vsrc lin 22 0.4G 2.5G 1
* a one-point noise run makes no integrated plot, so the band spectrum is noise2
setplot noise2
let nf_band_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
let nf_band_max_db = vecmax(nf_band_db)
set wr_singlescale
set wr_vecnames
wrdata nf_band.txt nf_band_db

* the product's own channels between the steps
foreach hz 402e6 608e6 2.45e9
  noise v(xdut.vout_p, xdut.vout_n) vsrc lin 1 $hz $hz 1
  let nf_channel_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
  echo "nf_channel $hz $&nf_channel_db"
  if nf_channel_db > nf_band_max_db
    let nf_band_max_db = nf_channel_db
  end
end
echo "nf_band_max_db = $&nf_band_max_db"
.endc
.end
