Sampler device voltages

.options method=trap klu noinit
.include benches/sampler_fixture.inc

.control
set num_threads=1
set filetype=ascii
save all
let event_time = 0.6n
let arm_fall = 2.6n
let arm_rise = 3.4n
let stop_time = 5.6n
let half = supply / 2
let strobe_time = -1
let crossing_time = -1
let crossing_delay = 0

* Capture twice a run: clear the capture with arm after the first decision, so that the strobe
* falls and the samplers precharge, then capture again with the tap in the same state.
alter @vevent_source[pulse] = [ 0 $&supply $&event_time 100p 100p 1.4n 3.2n ]
let arm_fall_end = arm_fall + 100p
let arm_rise_end = arm_rise + 100p
alter @varm_source[pwl] = [ 0 0 100p 0 200p $&supply $&arm_fall $&supply $&arm_fall_end 0 $&arm_rise 0 $&arm_rise_end $&supply ]

* Run a rising and a falling tap, each settled long before the strobe and crossing at it. The
* settled run of each direction finds the tap-to-crossing delay and the strobe time.
let run = 0
let direction = 0
while direction < 2
  if direction = 0
    let source_start = 0
    let source_end = supply
  else
    let source_start = supply
    let source_end = 0
  end
  let stage = 0
  while stage < 2
    if stage = 0
      let tap_time = 0.1n
    else
      let tap_time = strobe_time - crossing_delay
    end
    alter @vtap_source[pulse] = [ $&source_start $&source_end $&tap_time 100p 100p 20n 40n ]
    tran 10p $&stop_time 0 2.5p
    let run = run + 1
    if stage = 0
      let strobe_time = -1
      let crossing_time = -1
      meas tran strobe_time when v(strobe)=$&half rise=1
      if direction = 0
        meas tran crossing_time when v(d_a)=v(db_a) rise=1
      else
        meas tran crossing_time when v(d_a)=v(db_a) fall=1
      end
      if strobe_time < 0 | crossing_time < 0
        echo "Error: strobe or d/db crossing not found"
        quit 1
      end
      let crossing_delay = crossing_time - tap_time
    end
    write raw_$&run allv
    echo "run $&run direction $&direction stage $&stage written"
    destroy all
    let stage = stage + 1
  end
  let direction = direction + 1
end
rusage
.endc

.end
