* nf_trnoise_resistor
* ==============================================================================
* tests/cases/nf_trnoise_resistor.sp
* A lone 50 ohm resistor noised from the draws
* ==============================================================================
.temp 27

* the resistor noiseless, its 4kT/R as a current from the draws' one column
R1 top 0 50 noisy=0
Anoise [%id(0 top)] noise_table
.model noise_table filesource (file="nf_trnoise_draws.txt" amploffset=[0] amplscale=[{scale}])

.control
set num_threads=1
save v(top)
tran {hold} {stop} 0 {hold}
set wr_singlescale
set wr_vecnames
wrdata resistor.dat v(top)
quit
.endc
.end
