* noise source repeat check
* ----------------------------------------------------------------------------
* noise_repeat.sp
* trnoise and trrandom across runs, transients and reset
* ----------------------------------------------------------------------------
* ngspice -b runs/noise_repeat.sp, twice. Each line prints the 11th point of
* both sources after a transient.

.option seed=7
V1 n 0 trnoise(1 50p 0 0)
V2 m 0 trrandom(2 50p 0 1 0)
R1 n 0 1k
R2 m 0 1k

.control
set num_threads=1
tran 50p 1n 0 50p
let a = v(n)[10]
let b = v(m)[10]
echo first transient  trnoise $&a trrandom $&b
tran 50p 1n 0 50p
let a = v(n)[10]
let b = v(m)[10]
echo second transient trnoise $&a trrandom $&b
reset
tran 50p 1n 0 50p
let a = v(n)[10]
let b = v(m)[10]
echo after reset      trnoise $&a trrandom $&b
.endc
.end
