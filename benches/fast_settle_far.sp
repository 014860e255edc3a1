Cerastep fast settling after a gain change, input common mode at both ends of its range

.include $ROOT/benches/dut.spice
.param code=0 word=7 cm_high=0 vcm_in={0.3+cm_high*(vdd-0.6)} tone_a=0.15m tone_f1=1meg tone_f2=1meg
.param code_from=0 code_to=15 release=5u hold=3u switch={release-hold}

.include $ROOT/benches/word_change.spice

* settle raised with the word change and released after the hold
vpd pd_drive 0 0
rpd pd_drive pd 1k
vsettle settle_drive 0 pwl(0 0 {switch} 0 {switch+1n} {vdd} {release} {vdd} {release+1n} 0)
rsettle settle_drive settle 1k

* record only the output that the release script reads
.save v(outp) v(outn)

.control
set wr_singlescale
shell rm -f far_*.txt

* Release on a rising zero crossing of the input tone (phase 0, 5 us) and on its peak (phase 1, 5.25 us)
foreach common 0 1
  alterparam cm_high = $common
  foreach change 0 1
    if $change = 0
      alterparam code_from = 0
      alterparam code_to = 15
    else
      alterparam code_from = 7
      alterparam code_to = 8
    end
    foreach phase 0 1
      if $phase = 0
        alterparam release = 5u
      else
        alterparam release = 5.25u
      end
      reset

      * Cap the step at 62.5 ns, 16 points a tone period. A 100 ns cap moved far_us by 0.11 us.
      tran 20n 52u 0 62.5n
      let output = v(outp) - v(outn)
      wrdata far_{$common}_{$change}_{$phase}.txt output
      destroy all
    end
  end
end
.endc
.end
