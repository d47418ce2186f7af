* chop_ctrl transient: synthesised cells driving chop_drv; PH period, duty and shortest pulse across CHOP_EN toggles, RUN against PH
.include build/chop_ctrl.spice
.include circuit/chop_drv.spice

* supply {vdd} is set by signoff (or the run copy)
VDD VDD 0 {vdd}
VSS VSS 0 0
* 1 MHz clock, 0.7 ns edges, 50 Ohm source
VCK CKS 0 PULSE(0 {vdd} 0.25u 0.7n 0.7n 499.3n 1u)
RCK CKS CLK 50
VRST RST_N 0 PWL(0 0 1.2u 0 1.201u {vdd})
* enable mid-phase at 3.3 us, disable at 9.7 us
VEN CHOP_EN 0 PWL(0 0 3.3u 0 3.301u {vdd} 9.7u {vdd} 9.701u 0)
VHOLD HOLD_PH 0 0

XCTRL VDD VSS CLK RST_N CHOP_EN HOLD_PH PH RUN chop_ctrl
XDRV VDD VSS PH PA PAB PB PBB OA OAB OB OBB chop_drv
XCPA PA VSS sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XCPB PB VSS sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XCPAB PAB VSS sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2
XCPBB PBB VSS sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2

.control
set num_threads=1
save v(VDD) v(PH) v(CLK) v(RUN)
let sent = -1e30
let hh = 0
set nfail = 0
set nrun = 0
while hh < 2
  tran 0.1n 14u 0 0.2n
  let vh = 0.5*v(VDD)[0]
  let v20 = 0.2*v(VDD)[0]
  let v80 = 0.8*v(VDD)[0]
  * every PH crossing after reset, at mid-swing and at 20% / 80% (runt check);
  * edge_t is a search: its last try fails by design (may_fail = ["edge_t"])
  let tc = vector(60)*0
  let n = 0
  let k = 1
  while k < 60
    let edge_t = sent
    meas tran edge_t when v(PH)=vh cross=$&k from=1.5u
    if edge_t = sent
      break
    end
    let tc[n] = edge_t
    let n = n + 1
    let k = k + 1
  end
  let n20 = 0
  let k = 1
  while k < 60
    let edge_t = sent
    meas tran edge_t when v(PH)=v20 cross=$&k from=1.5u
    if edge_t = sent
      break
    end
    let n20 = n20 + 1
    let k = k + 1
  end
  let n80 = 0
  let k = 1
  while k < 60
    let edge_t = sent
    meas tran edge_t when v(PH)=v80 cross=$&k from=1.5u
    if edge_t = sent
      break
    end
    let n80 = n80 + 1
    let k = k + 1
  end
  let runts = abs(n20 - n) + abs(n80 - n)
  let minp = 1e9
  if n < 4
    echo too few PH edges: $&n
    let nf2 = $nfail + 1
    set nfail = "$&nf2"
  else
    let k = 1
    while k < n
      let w = tc[k] - tc[k-1]
      if w < minp
        let minp = w
      end
      let k = k + 1
    end
  end
  * a runt (a pulse that crosses 20% or 80% but not mid-swing) counts as a zero-width pulse
  if runts > 0
    let minp = 0
  end
  let minp_ns = minp*1e9
  if n < 4
    set minp_txt = failed
  else
    set minp_txt = "$&minp_ns"
  end
  if hh = 0
    echo min_pulse_ns = $minp_txt
    echo runts_h0 = $&runts
    * period and duty while chopping, three whole periods from 6 us
    let tr1 = sent
    let tr4 = sent
    let tr2 = sent
    let tr3 = sent
    let tf1 = sent
    let tf2 = sent
    let tf3 = sent
    meas tran tr1 when v(PH)=vh rise=1 td=6u
    meas tran tr2 when v(PH)=vh rise=2 td=6u
    meas tran tr3 when v(PH)=vh rise=3 td=6u
    meas tran tr4 when v(PH)=vh rise=4 td=6u
    meas tran tf1 when v(PH)=vh fall=1 td=6u
    meas tran tf2 when v(PH)=vh fall=2 td=6u
    meas tran tf3 when v(PH)=vh fall=3 td=6u
    let nf = 0
    foreach m tr1 tr2 tr3 tr4 tf1 tf2 tf3
      if $m = sent
        echo measure $m failed
        let nf = nf + 1
      end
    end
    if nf = 0
      let per = (tr4 - tr1)/3
      let thi = ((tf1 - tr1) + (tf2 - tr2) + (tf3 - tr3))/3
      let ph_period_us = per*1e6
      let duty_err_pct = (thi/per - 0.5)*100
      print ph_period_us duty_err_pct
    else
      let nf2 = $nfail + nf
      set nfail = "$&nf2"
    end
    let vdd_set = v(VDD)[0]
    set vhi = "$&vdd_set"
  else
    echo min_pulse_h1_ns = $minp_txt
    echo runts_h1 = $&runts
  end

  * RUN: low in reset; one rise and one fall, each a clock-to-output delay after a
  * commit edge of CLK (the edge after which CLK equals HOLD_PH); PH toggling
  * between them, as often as CLK does, and never outside them
  let run_err = 0
  let run_rst = sent
  meas tran run_rst max v(RUN) from=0.1u to=1.2u
  if (run_rst = sent) | (run_rst > v20)
    let run_err = run_err + 1
  end
  let n_rr = 0
  let k = 1
  while k < 10
    let edge_t = sent
    meas tran edge_t when v(RUN)=vh rise=$&k from=1.5u
    if edge_t = sent
      break
    end
    let n_rr = n_rr + 1
    let k = k + 1
  end
  let n_rf = 0
  let k = 1
  while k < 10
    let edge_t = sent
    meas tran edge_t when v(RUN)=vh fall=$&k from=1.5u
    if edge_t = sent
      break
    end
    let n_rf = n_rf + 1
    let k = k + 1
  end
  if (n_rr = 1) & (n_rf = 1)
    meas tran t_rr when v(RUN)=vh rise=1 from=1.5u
    meas tran t_rf when v(RUN)=vh fall=1 from=1.5u
    if t_rf < t_rr
      let run_err = run_err + 1
    end
    * nearest CLK edge before each RUN edge: of the commit polarity, within 5 ns
    let j = 0
    while j < 2
      if j = 0
        let t_run = t_rr
      else
        let t_run = t_rf
      end
      let t_any = sent
      let t_commit = sent
      meas tran t_any when v(CLK)=vh cross=LAST from=1.5u to=$&t_run
      if hh = 0
        meas tran t_commit when v(CLK)=vh fall=LAST from=1.5u to=$&t_run
      else
        meas tran t_commit when v(CLK)=vh rise=LAST from=1.5u to=$&t_run
      end
      if (t_any = sent) | (t_commit = sent)
        let run_err = run_err + 1
      else
        if (t_any > t_commit) | (t_run - t_commit > 5n)
          let run_err = run_err + 1
        end
      end
      let j = j + 1
    end
    * edge counts of CLK and PH inside the RUN-high interval, and of PH outside it
    let t_end = t_rf + 10n
    let n_clk = 0
    let k = 1
    while k < 60
      let edge_t = sent
      meas tran edge_t when v(CLK)=vh cross=$&k from=$&t_rr to=$&t_rf
      if edge_t = sent
        break
      end
      let n_clk = n_clk + 1
      let k = k + 1
    end
    let n_ph_in = 0
    let k = 1
    while k < 60
      let edge_t = sent
      meas tran edge_t when v(PH)=vh cross=$&k from=$&t_rr to=$&t_end
      if edge_t = sent
        break
      end
      let n_ph_in = n_ph_in + 1
      let k = k + 1
    end
    let n_ph_out = 0
    let k = 1
    while k < 60
      let edge_t = sent
      meas tran edge_t when v(PH)=vh cross=$&k from=1.5u to=$&t_rr
      if edge_t = sent
        break
      end
      let n_ph_out = n_ph_out + 1
      let k = k + 1
    end
    let k = 1
    while k < 60
      let edge_t = sent
      meas tran edge_t when v(PH)=vh cross=$&k from=$&t_end
      if edge_t = sent
        break
      end
      let n_ph_out = n_ph_out + 1
      let k = k + 1
    end
    if (n_clk < 4) | (n_ph_in <> n_clk)
      let run_err = run_err + 1
    end
    if n_ph_out > 0
      let run_err = run_err + 1
    end
  else
    let run_err = run_err + 1
  end
  let nr2 = $nrun + run_err
  set nrun = "$&nr2"

  destroy all
  alter VHOLD dc = $vhi
  let hh = hh + 1
end
echo run_errors = $nrun
echo chop_ctrl bench: $nfail measures failed
.endc
.end
