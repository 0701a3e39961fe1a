Pump buffer phase margin on the charge pump alone
.include spice/charge_pump.spice
.options method=trap bypass=1
.csparam supply={vdd}

* supply
vsupply vdd 0 {vdd}

* line bias diode, as xndiode in vcdl_bias
* An operating point of vcdl_bias at the lock vctrl of pump_match gives 73 uA at tt, 87 uA at ss
* and 75 uA at ff, so every corner is run from 60 to 100 uA.
ibias vdd vbn dc 80u
xndiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pump idle, both sources steered to the dummy node, reset off
vhigh high 0 {vdd}
xpump 0 high 0 high high vbn vctrl vdd 0 charge_pump
vinput vctrl 0 dc {vdd/2} ac 1

.control
set num_threads=1
save v(vctrl) v(xpump.dummy)

* Recover the follower's loop gain from its closed-loop gain H as H/(1 - H), because its
* feedback is a wire inside pump_buffer.
let worst = 1000
let worst_vctrl = 0
let worst_bias = 0
let lowest_unity = 1e12
let missing = 0
let bias_step = 0
while bias_step < 3
  let bias = 60e-6 + 20e-6 * bias_step
  let bias_ua = bias * 1e6
  alter ibias dc = $&bias
  let point = 0
  while point < 6
    let level = 0.4 + point * (supply - 0.8) / 5
    alter vinput dc = $&level
    ac dec 40 1k 10g
    let closed = v(xpump.dummy) / v(vctrl)
    let loop_gain = closed / (1 - closed)
    let loop_db = db(loop_gain)
    let loop_phase = 180 / pi * cph(loop_gain)
    let dc_gain_db = loop_db[0]
    let crossing = -1
    meas ac crossing when loop_db=0 fall=1
    if crossing > 0
      let phase_at_crossing = 1000
      meas ac phase_at_crossing find loop_phase at=$&crossing
      if phase_at_crossing > 360
        echo "Error: phase at unity loop gain not measured at $&bias_ua uA, vctrl $&level V"
        quit 1
      end
      let margin = 180 + phase_at_crossing
      let unity_mhz = crossing / 1e6
      echo "bias $&bias_ua uA, vctrl $&level V: margin $&margin deg at $&unity_mhz MHz, dc loop gain $&dc_gain_db dB"
      if margin < worst
        let worst = margin
        let worst_vctrl = level
        let worst_bias = bias_ua
      end
      if unity_mhz < lowest_unity
        let lowest_unity = unity_mhz
      end
    else
      echo "bias $&bias_ua uA, vctrl $&level V: no unity crossing, dc loop gain $&dc_gain_db dB"
      let missing = missing + 1
    end
    destroy all
    let point = point + 1
  end
  let bias_step = bias_step + 1
end

* Fail where the follower never reaches unity loop gain, since it then does not hold the dummy node.
if missing > 0
  echo "Error: the follower's loop gain stays below unity at $&missing points"
  quit 1
end
let phase_margin_deg = worst
echo "phase_margin_deg = $&phase_margin_deg"
echo "worst_vctrl_v = $&worst_vctrl"
echo "worst_bias_ua = $&worst_bias"
echo "lowest_unity_mhz = $&lowest_unity"
rusage
.endc

.end
