Sampler settling through the decision point

.options method=trap klu noinit
.include benches/sampler_fixture.inc

.control
set num_threads=1
let half = supply / 2
let low_band = supply * 0.1
let high_band = supply * 0.9
let event_time = 0.6n
let settle_window = 1.2n
let early = -300p
let late = 300p
let fine_step = 2p
let fine_half_width = 40p
save v(strobe) v(d_a) v(db_a) v(q_a) v(qb_a) v(q_b) v(qb_b)

* Count a step whose outputs are not at opposite rails at the end of the window as 1000 ns.
let unsettled_ns = 1000
let settle_worst = 0
let settle_worst_rise = 0
let settle_worst_fall = 0
let unsettled_steps = 0
let steps = 0
let broken = 0
let aperture_rise = 0
let aperture_fall = 0
let flips_rise = 0
let flips_fall = 0

* Run the rising tap edge, then the falling one. Each direction takes a calibration step with the
* tap edge at 0.1 ns, well before the strobe, both ends of the search window, a bisection of the
* flip to 2 ps, and then a 2 ps sweep over 40 ps either side of the flip. x is the strobe time
* less the nominal d/db crossing time, the crossing of the calibration step moved with the tap.
let direction = 0
while direction < 2
  if direction = 0
    let source_start = 0
    let source_end = supply
    let decision_early = 0
  else
    let source_start = supply
    let source_end = 0
    let decision_early = 1
  end
  let decision_late = 1 - decision_early
  let stage = 0
  let x = 0
  let crossing_delay = 0
  let strobe_nominal = 0
  let stop_time = event_time + 2.5n
  let search_low = early
  let search_high = late
  let sweep_centre = 0
  let flips = 0
  let flip_sum = 0
  let previous_x = 0
  let previous_decision = -1
  let settle_direction = 0
  while stage < 5
    if stage = 0
      let tap_time = 0.1n
    else
      let tap_time = strobe_nominal - x - crossing_delay
    end
    alter @vtap_source[pulse] = [ $&source_start $&source_end $&tap_time 100p 100p 20n 40n ]
    tran 10p $&stop_time 0 10p

    * strobe and, on the calibration step, the undisturbed crossing
    let strobe_time = -1
    meas tran strobe_time when v(strobe)=$&half rise=1
    if strobe_time < 0
      let broken = 1
      echo "strobe edge not found"
      break
    end
    if stage = 0
      let crossing_time = -1
      if direction = 0
        meas tran crossing_time when v(d_a)=v(db_a) rise=1
      else
        meas tran crossing_time when v(d_a)=v(db_a) fall=1
      end
      if crossing_time < 0
        let broken = 1
        echo "d/db crossing not found"
        break
      end
      let crossing_delay = crossing_time - tap_time
      let strobe_nominal = strobe_time
      let stop_time = strobe_time + settle_window
      let x = strobe_time - crossing_time
    end

    * final levels at the end of the window
    let end_time = stop_time - 1p
    let q_a_end = -1
    let qb_a_end = -1
    let q_b_end = -1
    let qb_b_end = -1
    meas tran q_a_end find v(q_a) at=$&end_time
    meas tran qb_a_end find v(qb_a) at=$&end_time
    meas tran q_b_end find v(q_b) at=$&end_time
    meas tran qb_b_end find v(qb_b) at=$&end_time
    if q_a_end < -0.5 | qb_a_end < -0.5 | q_b_end < -0.5 | qb_b_end < -0.5
      let broken = 1
      echo "final output levels not measured"
      break
    end

    * Time each sampler from the strobe to the first sample after the last one at which q or qb
    * was outside the band of its final rail. A sampler that never left the band counts as zero.
    let settle_step = 0
    let full_a = (q_a_end gt high_band & qb_a_end lt low_band) | (q_a_end lt low_band & qb_a_end gt high_band)
    let full_b = (q_b_end gt high_band & qb_b_end lt low_band) | (q_b_end lt low_band & qb_b_end gt high_band)
    if full_a & full_b
      if q_a_end > half
        let outside = (v(q_a) lt high_band) | (v(qb_a) gt low_band)
      else
        let outside = (v(q_a) gt low_band) | (v(qb_a) lt high_band)
      end
      let last_outside = vecmax(outside * time)
      if last_outside > 0
        let first_inside = vecmin(time + (time le last_outside))
        let settle_step = first_inside - strobe_time
      end
      if q_b_end > half
        let outside = (v(q_b) lt high_band) | (v(qb_b) gt low_band)
      else
        let outside = (v(q_b) gt low_band) | (v(qb_b) lt high_band)
      end
      let last_outside = vecmax(outside * time)
      if last_outside > 0
        let first_inside = vecmin(time + (time le last_outside))
        if first_inside - strobe_time > settle_step
          let settle_step = first_inside - strobe_time
        end
      end
      if settle_step < 0
        let settle_step = 0
      end
      let settle_step = settle_step * 1e9
    else
      let settle_step = unsettled_ns
      let unsettled_steps = unsettled_steps + 1
    end
    if settle_step > settle_direction
      let settle_direction = settle_step
    end
    let steps = steps + 1
    let decision = q_a_end gt half
    let x_ps = x * 1e12
    echo "step direction $&direction stage $&stage x_ps $&x_ps q_a $&decision settle_ns $&settle_step"

    * next step
    if stage = 0
      let stage = 1
      let x = search_low
    else
      if stage = 1
        if decision = decision_late
          let broken = 1
          echo "decision already late at the early end of the window"
          break
        end
        let stage = 2
        let x = search_high
      else
        if stage = 2
          if decision = decision_early
            let broken = 1
            echo "decision still early at the late end of the window"
            break
          end
          let stage = 3
          let x = (search_low + search_high) / 2
        else
          if stage = 3
            if decision = decision_late
              let search_high = x
            else
              let search_low = x
            end
            if search_high - search_low > fine_step
              let x = (search_low + search_high) / 2
            else
              let stage = 4
              let sweep_centre = (search_low + search_high) / 2
              let x = sweep_centre - fine_half_width
            end
          else
            if previous_decision ge 0 & decision ne previous_decision
              let flips = flips + 1
              let flip_sum = flip_sum + (x + previous_x) / 2
            end
            let previous_decision = decision
            let previous_x = x
            let x = x + fine_step
            if x > sweep_centre + fine_half_width + fine_step / 2
              let stage = 5
            end
          end
        end
      end
    end
    destroy all
  end
  if broken
    break
  end

  * Take the flip from the fine sweep, or the mean of several flips.
  if flips > 0
    let aperture = flip_sum / flips * 1e12
  else
    let aperture = 0
  end
  if direction = 0
    let aperture_rise = aperture
    let flips_rise = flips
    let settle_worst_rise = settle_direction
  else
    let aperture_fall = aperture
    let flips_fall = flips
    let settle_worst_fall = settle_direction
  end
  if settle_direction > settle_worst
    let settle_worst = settle_direction
  end
  let direction = direction + 1
end

* Print figures only from complete sweeps that each saw the decision flip.
if broken = 0 & flips_rise > 0 & flips_fall > 0
  echo "settle_worst_ns = $&settle_worst"
  echo "settle_worst_rise_ns = $&settle_worst_rise"
  echo "settle_worst_fall_ns = $&settle_worst_fall"
  echo "aperture_offset_ps = $&aperture_rise"
  echo "aperture_offset_fall_ps = $&aperture_fall"
  echo "aperture_flips_rise = $&flips_rise"
  echo "aperture_flips_fall = $&flips_fall"
  echo "unsettled_steps = $&unsettled_steps"
  echo "steps = $&steps"
else
  echo "sweep incomplete: no figures"
end
rusage
.endc

.end
