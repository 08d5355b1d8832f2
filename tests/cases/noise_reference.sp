Noise figure reference: a lone 50 ohm load at 290 K
* A silent 50 ohm source into a 50 ohm load. Referred to the source EMF, the
* load's noise is 4kT x 50, so F = 1 + T/290 and NF is 3.01 dB at 290 K. The
* same load with a noisy source gives 4.77 dB, which shows that noisy=0 works.
* An ideal resistor and a kit rppd load are both run.
.lib cornerRES.lib res_typ
.temp 16.85

vsrc src 0 dc 0 ac 1
rsrc src in 50 noisy=0
rload in 0 50

vsrc_p src_p 0 dc 0 ac 1
rsrc_p src_p in_p 50 noisy=0
xload in_p 0 0 rppd w=10u l=1.84u b=0

vsrc_n src_n 0 dc 0 ac 1
rsrc_n src_n in_n 50
rload_n in_n 0 50

.options sparse
.control
set num_threads=1
noise v(in) vsrc lin 1 1G 1G 1
let f = 1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)
let nf_ideal_db = 10 * log10(f)
echo "nf_ideal_db = $&nf_ideal_db"
ac lin 1 1G 1G
let g = real(v(in_p))
let r_rppd = 50 * g / (1 - g)
echo "r_rppd = $&r_rppd"
noise v(in_p) vsrc_p lin 1 1G 1G 1
let f = 1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)
let nf_rppd_db = 10 * log10(f)
echo "nf_rppd_db = $&nf_rppd_db"
noise v(in_n) vsrc_n lin 1 1G 1G 1
let f = 1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)
let nf_noisy_source_db = 10 * log10(f)
echo "nf_noisy_source_db = $&nf_noisy_source_db"
.endc
.end
