* The cells of bench ac
* lna_core, extracted by the project
.subckt lna_core vdda vss x out
.ends lna_core
