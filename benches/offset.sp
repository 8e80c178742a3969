* fia_comparator offset testbench
* ----------------------------------------------------------------------------
* offset.sp
* Trip points at five input common modes
* ----------------------------------------------------------------------------

* signoff appends .param vdd for each corner, and the last .param wins
.param vdd    = 1.2
.param vcm    = 0.6
.param dvin   = 0
.param cloadp = 10f
.param cloadn = 10f

* ---------------------------------------------------------------- sources
VDD  VDD   0 {vdd}
VSS  VSS   0 0
VCLK CLK   0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
VP   INP   0 {vcm+dvin/2}
VN   INN   0 {vcm-dvin/2}

* ---------------------------------------------------------------- device
xdut INP INN CLK OUTP OUTN VDD VSS fia_comparator
CLP  OUTP  0 {cloadp}
CLN  OUTN  0 {cloadn}

* KLU as a circuit option, so that reset keeps it
.option klu

.control
set num_threads=1

* Each decision is one transient of two clock periods. The first period only
* leaves the reservoir and the floating domain as a 50 MHz clock leaves them,
* because a decision taken straight from the operating point moved the trip
* point by up to 2.8 mV at sf and i-Vcm 0.9 V (runs/offset_timing.txt).
* The largest step is 50 ps, a third of the latch time constant at ff_1v32
* (runs/latch_tau.txt), and 12.5 ps gave the same trip points at three corners.
* The decision is the sign of lp - ln 8 ns after the second rising edge.
set tstep = 50p
set tread = 29n

* Bracket widened from the centre up to 100 mV, then bisected to 0.1 mV
set width = 0.1m
set limit = 100m
set decisions = 0
set failed = 0
save xdut.lp xdut.ln

* ---------------------------------------------------------------- search
* Each i-Vcm starts from the trip point of its neighbour towards 0.6 V.
foreach tag 060 045 030 075 090
  if $failed
    break
  end
  if $tag eq 060
    set level = 0.6
    set center = 0
    set half = 6.4m
  end
  if $tag eq 045
    set level = 0.45
    set center = $trip_060
    set half = 1.6m
  end
  if $tag eq 030
    set level = 0.3
    set center = $trip_045
    set half = 1.6m
  end
  if $tag eq 075
    set level = 0.75
    set center = $trip_060
    set half = 1.6m
  end
  if $tag eq 090
    set level = 0.9
    set center = $trip_075
    set half = 1.6m
  end
  alterparam vcm = $level

  * phase 1 widens upwards, 2 downwards, 3 bisects
  set phase = 1
  set reach = 1
  set have_lo = 0
  set searching = 1
  while $searching
    if $phase = 3
      let x = ($lo + $hi)/2
    end
    if $phase = 1
      let x = $center + $half*$reach
      if x gt $limit
        let x = $limit
      end
    end
    if $phase = 2
      let x = $center - $half*$reach
      if x lt -$limit
        let x = -$limit
      end
    end
    set x = "$&x"
    alterparam dvin = $x
    reset
    tran $tstep $tread
    meas tran lp_end find v(xdut.lp) at=$tread
    meas tran ln_end find v(xdut.ln) at=$tread
    let high = lp_end gt ln_end
    set high = "$&high"
    let count = $decisions + 1
    set decisions = "$&count"
    * A working search ends within about 100 decisions. The cap stops a
    * loop that an edit of this script could leave without an exit.
    let over = count gt 200
    if over
      echo "error: more than 200 decisions"
      quit 1
    end
    destroy all

    if $phase = 1
      if $high
        set hi = $x
        if $have_lo
          set phase = 3
        else
          set phase = 2
          set reach = 1
        end
      else
        set lo = $x
        set have_lo = 1
        let edge = $x ge $limit
        if edge
          set searching = 0
          set failed = 1
        end
        let next = 2*$reach
        set reach = "$&next"
      end
    else
      if $phase = 2
        if $high
          set hi = $x
          let edge = $x le -$limit
          if edge
            set searching = 0
            set failed = 1
          end
          let next = 2*$reach
          set reach = "$&next"
        else
          set lo = $x
          set phase = 3
        end
      else
        if $high
          set hi = $x
        else
          set lo = $x
        end
      end
    end

    if $phase = 3
      let open = ($hi - $lo) gt $width
      if open = 0
        set searching = 0
      end
    end
  end

  if $failed
    echo "error: no trip point within 100 mV at i-Vcm $level V"
  else
    let trip = ($lo + $hi)/2
    set trip_$tag = "$&trip"
  end
end

if $failed
  quit 1
end

* ---------------------------------------------------------------- figures
let vos_030_mv = 1e3*$trip_030
let vos_045_mv = 1e3*$trip_045
let vos_mv     = 1e3*$trip_060
let vos_075_mv = 1e3*$trip_075
let vos_090_mv = 1e3*$trip_090
print vos_030_mv vos_045_mv vos_mv vos_075_mv vos_090_mv
let shift_030_045_mv = vos_045_mv - vos_030_mv
let shift_030_060_mv = vos_mv     - vos_030_mv
let shift_030_075_mv = vos_075_mv - vos_030_mv
let shift_030_090_mv = vos_090_mv - vos_030_mv
let shift_045_060_mv = vos_mv     - vos_045_mv
let shift_045_075_mv = vos_075_mv - vos_045_mv
let shift_045_090_mv = vos_090_mv - vos_045_mv
let shift_060_075_mv = vos_075_mv - vos_mv
let shift_060_090_mv = vos_090_mv - vos_mv
let shift_075_090_mv = vos_090_mv - vos_075_mv
print shift_030_045_mv shift_030_060_mv shift_030_075_mv shift_030_090_mv
print shift_045_060_mv shift_045_075_mv shift_045_090_mv
print shift_060_075_mv shift_060_090_mv shift_075_090_mv
echo decisions = $decisions
.endc

.end
