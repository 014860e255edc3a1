Cerastep two-tone intermodulation at maximum gain

.include $ROOT/benches/dut.spice
.include $ROOT/benches/words.spice
.param code=15 word=7 vcm_in={vdd-0.8} tone_a=0 tone_f1=10meg tone_f2=11meg

.control
* start each tone from the small-signal gain for 50 mV peak out
ac lin 11 10meg 11meg
let gain = mag(v(outp) - v(outn))
let drive_low = 0.05 / gain[0]
let drive_high = 0.05 / gain[10]
set drive_low = "$&drive_low"
set drive_high = "$&drive_high"

* Rescale each tone by the level it reached, three passes. The chain compresses by several
* percent at 50 mV, so the small-signal start lands 5 to 8% low and each pass cuts the error
* about sixfold.
repeat 3
  alter @vin[sin] = [ 0 $drive_low 10meg ]
  alter @vtone[sin] = [ 0 $drive_high 11meg ]
  tran 0.5n 3u 0 0.5n
  let difference = v(outp) - v(outn)
  wrdata two_tone.txt difference

  * measure both tones over the last 2 us, a whole number of periods of each
  linearize difference
  let inside = time ge 1u
  let weight = inside / mean(inside)
  let phase_low = 2 * pi * 10meg * time
  let phase_high = 2 * pi * 11meg * time
  let tone_low = 2 * sqrt(mean(weight * difference * cos(phase_low))^2 + mean(weight * difference * sin(phase_low))^2)
  let tone_high = 2 * sqrt(mean(weight * difference * cos(phase_high))^2 + mean(weight * difference * sin(phase_high))^2)
  let drive_low = $drive_low * 0.05 / tone_low
  let drive_high = $drive_high * 0.05 / tone_high
  let tone_low_mv = 1000 * tone_low
  let tone_high_mv = 1000 * tone_high
  echo "pass reached $&tone_low_mv mV and $&tone_high_mv mV with $drive_low V and $drive_high V in"
  set drive_low = "$&drive_low"
  set drive_high = "$&drive_high"
end
.endc
.end
