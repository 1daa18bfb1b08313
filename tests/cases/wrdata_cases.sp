wrdata layouts for test_measure.py
* -----------------------------------------------------------------------------
* wrdata_cases.sp  Writes the wrdata files read by test_measure.py
* -----------------------------------------------------------------------------
* Generated here by `ngspice -b wrdata_cases.sp`: wrdata_paired.txt,
* wrdata_single.txt, wrdata_paired_names.txt and wrdata_single_names.txt.

* supply with a 1 kohm load
vdd   supply 0 dc 0.7
rload supply 0 1k

* clock into an RC
vclk a 0 pulse(0 0.7 0 20p 20p 100p 250p)
r1   a  b 1k
c1   b  0 10f

.control
set num_threads=1
tran 10p 500p

* one time column a vector
wrdata wrdata_paired.txt v(a) i(vdd)
set wr_vecnames
wrdata wrdata_paired_names.txt v(a) i(vdd)

* shared time column
unset wr_vecnames
set wr_singlescale
wrdata wrdata_single.txt v(a) i(vdd)
set wr_vecnames
wrdata wrdata_single_names.txt v(a) i(vdd)
.endc
.end
