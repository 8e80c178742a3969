* fia_comparator transient testbench
* ----------------------------------------------------------------------------
* tran.sp
* Decision, delay, energy, kickback and FIA gain
* ----------------------------------------------------------------------------

* signoff appends .param vdd for each corner, and the last .param wins
.param vdd  = 1.2
.param vcm  = 0.6
.param dvin = 1m
.param rin  = 1m

* ---------------------------------------------------------------- sources
VDD  VDD   0 {vdd}
VSS  VSS   0 0
VCLK CLK   0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
VP   inp_s 0 {vcm+dvin/2}
VN   inn_s 0 {vcm-dvin/2}
RP   inp_s INP {rin}
RN   inn_s INN {rin}

* ---------------------------------------------------------------- device
xdut INP INN CLK OUTP OUTN VDD VSS fia_comparator
CLP  OUTP  0 10f
CLN  OUTN  0 10f

* KLU as a circuit option, because reset drops a solver chosen in .control
* and the later transients then ran three to five times slower.
.option klu

.control
set num_threads=1

* Three clock periods with rising edges at 10, 30 and 50 ns. The last one is
* measured, the energy is averaged over the last two.

* The largest step is 20 ps, a seventh of the latch time constant (140 ps at
* ff_1v32) and a ninth of the 10-90% output edge there (175 ps). The clock
* edges are breakpoints of their source, so they need no smaller step.
set tstep = 20p

* Each transient stops half a step past 70 ns. Once the circuit is quiet
* ngspice takes full steps, and on the schematic their rounded sum ends
* 1.9e-21 s short of a stop that lies on the step grid. That sliver of a
* last step does not converge, so the run aborted with "timestep too small".
let tstop = 70n + $tstep/2
set tstop = "$&tstop"

* ---------------------------------------------------------------- +1 mV at 0.6 V
tran $tstep $tstop
let half = 0.5*v(vdd)[length(v(vdd))-1]
let vdiff = v(outp)-v(outn)
meas tran tclk_p when v(clk)=$&half rise=3
meas tran tdec_p when vdiff=$&half rise=last
meas tran outp_p find v(outp) at=59n
meas tran outn_p find v(outn) at=59n
meas tran charge_p integ i(VDD) from=30n to=70n
meas tran tlat_060 when v(xdut.latb)=$&half fall=3
let vx = v(xdut.xp)-v(xdut.xn)
meas tran vx_060 find vx at=$&tlat_060
meas tran rtop_min_060 min v(xdut.rtop) from=50n to=70n
meas tran rtop_max_060 max v(xdut.rtop) from=50n to=70n
meas tran rbot_min_060 min v(xdut.rbot) from=50n to=70n
meas tran rbot_max_060 max v(xdut.rbot) from=50n to=70n
meas tran stop_min_060 min v(xdut.stop) from=50n to=70n
meas tran stop_max_060 max v(xdut.stop) from=50n to=70n
meas tran sbot_min_060 min v(xdut.sbot) from=50n to=70n
meas tran sbot_max_060 max v(xdut.sbot) from=50n to=70n
let vdom = v(xdut.stop)-v(xdut.sbot)
meas tran dom_060 find vdom at=$&tlat_060
let vcmx = (v(xdut.xp)+v(xdut.xn))/2
meas tran xcm_060 find vcmx at=$&tlat_060
let delay_p = (tdec_p-tclk_p)*1e9
let wins_p = (outp_p gt half)*(outn_p lt half)
let gain_int_060 = vx_060/1m
let energy_p = -charge_p*half*2*1e12/2
print gain_int_060
set delay_p = $&delay_p
set wins_p = $&wins_p
set energy_p = $&energy_p

* ---------------------------------------------------------------- -1 mV at 0.6 V
alterparam dvin=-1m
reset
tran $tstep $tstop
let half = 0.5*v(vdd)[length(v(vdd))-1]
let vdiff = v(outn)-v(outp)
meas tran tclk_n when v(clk)=$&half rise=3
meas tran tdec_n when vdiff=$&half rise=last
meas tran outp_n find v(outp) at=59n
meas tran outn_n find v(outn) at=59n
meas tran charge_n integ i(VDD) from=30n to=70n
let half = 0.5*v(vdd)[length(v(vdd))-1]
let delay_n = (tdec_n-tclk_n)*1e9
let wins_n = (outn_n gt half)*(outp_n lt half)
let energy_n = -charge_n*half*2*1e12/2
set delay_n = $&delay_n
set wins_n = $&wins_n
set energy_n = $&energy_n

* ---------------------------------------------------------------- +1 mV at 0.3 V
alterparam dvin=1m
alterparam vcm=0.3
reset
tran $tstep $tstop
let half = 0.5*v(vdd)[length(v(vdd))-1]
let vdiff = v(outp)-v(outn)
meas tran tclk_p_030 when v(clk)=$&half rise=3
meas tran tdec_p_030 when vdiff=$&half rise=last
meas tran outp_p_030 find v(outp) at=59n
meas tran outn_p_030 find v(outn) at=59n
meas tran tlat_030 when v(xdut.latb)=$&half fall=3
let vx = v(xdut.xp)-v(xdut.xn)
meas tran vx_030 find vx at=$&tlat_030
meas tran rtop_min_030 min v(xdut.rtop) from=50n to=70n
meas tran rtop_max_030 max v(xdut.rtop) from=50n to=70n
meas tran rbot_min_030 min v(xdut.rbot) from=50n to=70n
meas tran rbot_max_030 max v(xdut.rbot) from=50n to=70n
meas tran stop_min_030 min v(xdut.stop) from=50n to=70n
meas tran stop_max_030 max v(xdut.stop) from=50n to=70n
meas tran sbot_min_030 min v(xdut.sbot) from=50n to=70n
meas tran sbot_max_030 max v(xdut.sbot) from=50n to=70n
let vdom = v(xdut.stop)-v(xdut.sbot)
meas tran dom_030 find vdom at=$&tlat_030
let vcmx = (v(xdut.xp)+v(xdut.xn))/2
meas tran xcm_030 find vcmx at=$&tlat_030
let gain_int_030 = vx_030/1m
print gain_int_030
let delay_p_030 = (tdec_p_030-tclk_p_030)*1e9
let wins_p_030 = (outp_p_030 gt half)*(outn_p_030 lt half)
set delay_p_030 = $&delay_p_030
set wins_p_030 = $&wins_p_030

* ---------------------------------------------------------------- -1 mV at 0.3 V
alterparam dvin=-1m
reset
tran $tstep $tstop
let half = 0.5*v(vdd)[length(v(vdd))-1]
let vdiff = v(outn)-v(outp)
meas tran tclk_n_030 when v(clk)=$&half rise=3
meas tran tdec_n_030 when vdiff=$&half rise=last
meas tran outp_n_030 find v(outp) at=59n
meas tran outn_n_030 find v(outn) at=59n
let delay_n_030 = (tdec_n_030-tclk_n_030)*1e9
let wins_n_030 = (outn_n_030 gt half)*(outp_n_030 lt half)
set delay_n_030 = $&delay_n_030
set wins_n_030 = $&wins_n_030
alterparam dvin=1m

* ---------------------------------------------------------------- +1 mV at 0.9 V
alterparam vcm=0.9
reset
tran $tstep $tstop
let half = 0.5*v(vdd)[length(v(vdd))-1]
let vdiff = v(outp)-v(outn)
meas tran tclk_p_090 when v(clk)=$&half rise=3
meas tran tdec_p_090 when vdiff=$&half rise=last
meas tran outp_p_090 find v(outp) at=59n
meas tran outn_p_090 find v(outn) at=59n
meas tran tlat_090 when v(xdut.latb)=$&half fall=3
let vx = v(xdut.xp)-v(xdut.xn)
meas tran vx_090 find vx at=$&tlat_090
meas tran rtop_min_090 min v(xdut.rtop) from=50n to=70n
meas tran rtop_max_090 max v(xdut.rtop) from=50n to=70n
meas tran rbot_min_090 min v(xdut.rbot) from=50n to=70n
meas tran rbot_max_090 max v(xdut.rbot) from=50n to=70n
meas tran stop_min_090 min v(xdut.stop) from=50n to=70n
meas tran stop_max_090 max v(xdut.stop) from=50n to=70n
meas tran sbot_min_090 min v(xdut.sbot) from=50n to=70n
meas tran sbot_max_090 max v(xdut.sbot) from=50n to=70n
let vdom = v(xdut.stop)-v(xdut.sbot)
meas tran dom_090 find vdom at=$&tlat_090
let vcmx = (v(xdut.xp)+v(xdut.xn))/2
meas tran xcm_090 find vcmx at=$&tlat_090
let gain_int_090 = vx_090/1m
print gain_int_090
let delay_p_090 = (tdec_p_090-tclk_p_090)*1e9
let wins_p_090 = (outp_p_090 gt half)*(outn_p_090 lt half)
set delay_p_090 = $&delay_p_090
set wins_p_090 = $&wins_p_090

* ---------------------------------------------------------------- -1 mV at 0.9 V
alterparam dvin=-1m
reset
tran $tstep $tstop
let half = 0.5*v(vdd)[length(v(vdd))-1]
let vdiff = v(outn)-v(outp)
meas tran tclk_n_090 when v(clk)=$&half rise=3
meas tran tdec_n_090 when vdiff=$&half rise=last
meas tran outp_n_090 find v(outp) at=59n
meas tran outn_n_090 find v(outn) at=59n
let delay_n_090 = (tdec_n_090-tclk_n_090)*1e9
let wins_n_090 = (outn_n_090 gt half)*(outp_n_090 lt half)
set delay_n_090 = $&delay_n_090
set wins_n_090 = $&wins_n_090
alterparam dvin=1m

* ---------------------------------------------------------------- kickback through 10 kOhm
alterparam vcm=0.6
alterparam rin=10k
reset
tran $tstep $tstop
meas tran inp_dc find v(inp_s) at=50n
meas tran inn_dc find v(inn_s) at=50n
meas tran inp_hi max v(inp) from=50n to=70n
meas tran inp_lo min v(inp) from=50n to=70n
meas tran inn_hi max v(inn) from=50n to=70n
meas tran inn_lo min v(inn) from=50n to=70n
let kick_p = abs(inp_hi-inp_dc)
let kick_p = kick_p + (abs(inp_lo-inp_dc)-kick_p)*(abs(inp_lo-inp_dc) gt kick_p)
let kick_n = abs(inn_hi-inn_dc)
let kick_n = kick_n + (abs(inn_lo-inn_dc)-kick_n)*(abs(inn_lo-inn_dc) gt kick_n)
let kickback_mv = 1e3*(kick_p + (kick_n-kick_p)*(kick_n gt kick_p))
print kickback_mv

* ---------------------------------------------------------------- figures
* A decision that never crossed in the last period leaves its crossing in an
* earlier one, so a delay shorter than zero is reported as no decision. The
* delay row takes the worst of both signs at the three i-Vcm.
let sense = $wins_p*$wins_n*$wins_p_030*$wins_n_030*$wins_p_090*$wins_n_090
print sense
let energy_pj = ($energy_p+$energy_n)/2
print energy_pj
let delay_p = $delay_p
let delay_n = $delay_n
let delay_p_030 = $delay_p_030
let delay_n_030 = $delay_n_030
let delay_p_090 = $delay_p_090
let delay_n_090 = $delay_n_090
* A case whose delay never got a value keeps the -1 set before it is read.
let delay_ns = 0
let decided = 1
foreach case p n p_030 n_030 p_090 n_090
  let this = -1
  let this = delay_$case
  if this lt 0
    echo "error: decision $case never rose through VDD/2 after the last clock edge"
    let decided = 0
  end
  let delay_ns = delay_ns + (this-delay_ns)*(this gt delay_ns)
end
if decided
  let delay_060_ns = delay_p + (delay_n-delay_p)*(delay_n gt delay_p)
  let delay_030_ns = delay_p_030 + (delay_n_030-delay_p_030)*(delay_n_030 gt delay_p_030)
  let delay_090_ns = delay_p_090 + (delay_n_090-delay_p_090)*(delay_n_090 gt delay_p_090)
  print delay_ns
  print delay_030_ns delay_060_ns delay_090_ns
end
.endc

.end
