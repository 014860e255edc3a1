Cerastep two-tone intermodulation at maximum gain

.include $ROOT/benches/dut.spice
* Use KLU, which took this bench at tt from 181 s to 88 s with IM3 within 0.02 dB. The gain-change
* benches keep the default solver, which ran a 7 to 8 change at tt in a third of KLU's time.
.options klu
.include $ROOT/benches/words.spice
.param code=15 word=7 vcm_in={vdd-0.8} tone_a=0 tone_f1=10meg tone_f2=11meg

* record only the output that the figure script reads
.save v(outp) v(outn)

.control
* start each tone from the small-signal gain for 50 mV peak out
ac lin 11 10meg 11meg
let gain = mag(v(outp) - v(outn))
let drive_low = 0.05 / gain[0]
let drive_high = 0.05 / gain[10]
set drive_low = "$&drive_low"
set drive_high = "$&drive_high"

* Level both tones in one short pass at 2 ns, then measure at 1 ns. The chain compresses by 0.3 to 5%
* at 50 mV, so the small-signal start lands that far low. A gain g (1 - c x^2) at x times the start
* drive fits each tone's shortfall c, and its root x (1 - c x^2) = 1 lands the measured pass within
* 0.3% at every corner. The tones start 0.25 us ahead of each window, by when the transient of their
* start has died out, and the figure script reads the measured pass's last 2 us.
set steps = ( 2n 1n )
set stops = ( 1.25u 2.25u )
foreach pass 1 2
  alter @vin[sin] = [ 0 $drive_low 10meg ]
  alter @vtone[sin] = [ 0 $drive_high 11meg ]
  tran $steps[$pass] $stops[$pass] 0 $steps[$pass]
  let difference = v(outp) - v(outn)
  wrdata two_tone.txt difference

  * measure both tones from 0.25 us on, a whole number of periods of each
  linearize difference
  let inside = time ge 0.25u
  let weight = inside / mean(inside)
  let phase_low = 2 * pi * 10meg * time
  let phase_high = 2 * pi * 11meg * time
  let tone_low = 2 * sqrt(mean(weight * difference * cos(phase_low))^2 + mean(weight * difference * sin(phase_low))^2)
  let tone_high = 2 * sqrt(mean(weight * difference * cos(phase_high))^2 + mean(weight * difference * sin(phase_high))^2)
  let tone_low_mv = 1000 * tone_low
  let tone_high_mv = 1000 * tone_high
  echo "pass $pass reached $&tone_low_mv mV and $&tone_high_mv mV with $drive_low V and $drive_high V in"

  * solve for each tone's drive by fixed-point steps, which shrink the error by 2c each
  if $pass = 1
    let short_low = 1 - tone_low / 0.05
    let short_high = 1 - tone_high / 0.05
    let scale_low = 1
    let scale_high = 1
    repeat 30
      let scale_low = 1 / (1 - short_low * scale_low^2)
      let scale_high = 1 / (1 - short_high * scale_high^2)
    end
    let drive_low = $drive_low * scale_low
    let drive_high = $drive_high * scale_high
    set drive_low = "$&drive_low"
    set drive_high = "$&drive_high"
  end
end
.endc
.end
