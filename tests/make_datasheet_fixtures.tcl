# Datasheet test fixtures

# Writes the fixture run folders under tests/cases (datasheet_run, datasheet_core, datasheet_sweep,
# the datasheet_pending lists and the power-down rows) that tests/test_datasheet.tcl reads. Run it
# from anywhere after a change to the fixtures, and commit what it writes.
set root [file normalize [file join [file dirname [info script]] cases]]
set run $root/datasheet_run
file delete -force $run $root/datasheet_core $root/datasheet_sweep
proc put {path text} {
    file mkdir [file dirname $path]
    set h [open $path w]; puts -nonewline $h $text; close $h
}
proc gain {word code {offset -0.5}} { expr {$offset + $code * (2.0 + $word / 7.0)} }

# values.csv
set rows {
range_typical tt 1.2345 %
range_corners tt 1.2345 %
linearity tt 0.0432 dB
step_error_stretch tt 0.0567 dB
mismatch_monotonic {slow_cold sample 1} 1.0 {}
mismatch_monotonic {slow_cold sample 2} 1.0 {}
mismatch_step_error {slow_cold sample 1} 0.1 dB
mismatch_step_error {slow_cold sample 2} 0.3 dB
mismatch_offset {slow_cold sample 1} 1.0 mV
mismatch_offset {slow_cold sample 2} 3.0 mV
passband_low tt 81.23 kHz
passband_high tt 36.54 MHz
im3 tt -37.64 dBc
noise tt 12.34 nV/rtHz
power tt 6.78 mW
dac_loop_stability tt 77.7 deg
bias_startup tt 0.55 us
model_agreement tt 0.123 dB
logic_bench tt 0.0 {}
logic_reset tt 0.0 {}
flow_setup tt 1.234 ns
flow_hold tt 0.0567 ns
flow_violations tt 0.0 {}
dac_supply tt 0.0321 mV
dac_loop_regulation tt 0.0456 mV
dac_amp_headroom tt 0.654 V
range_mismatch {slow_cold sample 1} 7.5 %
range_mismatch {slow_cold sample 2} 9.5 %
step_word_monotonic tt 1.0 {}
step_word_error tt 0.0111 dB
gain_step_settle {slow_cold sample 1} 21.5 us
gain_step_settle {slow_cold sample 2} 27.5 us
gain_step_settle_corners tt 3.3 us
noise_corners tt 12.34 nV/rtHz
power_corners tt 6.78 mW
pd_current_typical tt 0.0123 uA
pd_current_corners tt 0.0123 uA
wake_up tt 12.34 us
fast_settle {slow_cold sample 1} 1.1 us
fast_settle {slow_cold sample 2} 1.4 us
fast_settle_corners tt 1.234 us
fast_settle_offset {slow_cold sample 1} 0.31 us
fast_settle_offset {slow_cold sample 2} 0.52 us
fast_settle_offset_corners tt 0.123 us
fast_settle_far tt 2.5 us
fast_settle_far_peak tt 16.5 us
}
set text "row,where,value,unit,netlist\n"
foreach {r w v u} $rows { append text "$r,$w,$v,$u,schematic\n" }
put $run/spec/values.csv $text

# report
set items {}
set names {}
foreach {r w v u} $rows { if {$r ni $names && $r ni {step_error_stretch noise_corners power_corners}} { lappend names $r } }
set out_of_reach "measured, unmet and out of reach in this fixture"
foreach r $names {
    if {$r in {fast_settle fast_settle_corners}} {
        lappend items "{\"name\": \"$r\", \"status\": \"fail\", \"text\": \"fixture\", \"pending\": \"$out_of_reach\"}"
    } else {
        lappend items "{\"name\": \"$r\", \"status\": \"pass\", \"text\": \"fixture\"}"
    }
}
put $run/report.json "{\"verdict\": \"PASS\", \"figures\": {}, \"checks\": {\"spec\": {\"status\": \"pass\", \"items\": \[[join $items ", "]\], \"notes\": \[\"stretch row step_error_stretch, met on the schematic: 0.0567 dB\", \"stretch row noise_corners, met on the schematic: 12.34\", \"stretch row power_corners, met on the schematic: 6.78\"\]}}}\n"

# netlists
put $run/netlists/pga_cell.spice "* pga_cell, extracted by Magic\n.subckt pga_cell a b\n.ends\n"
put $run/netlists/bias_gm.schematic.spice "* bias_gm\n.subckt bias_gm a b\n.ends\n"

# sweep
set text ""
foreach word {0 7} { for {set c 0} {$c < 16} {incr c} { append text "$word $c [format %.6f [gain $word $c]]\n" } }
foreach word {1 2 3 4 5 6} { append text "$word 15 [format %.6f [gain $word 15]]\n" }
put $run/spec/sweep/tt/gains.txt $text
put $run/spec/sweep/tt/run.sp "* run at tt, 1.8 V, 27 C\n.end\n"
put $run/spec/sweep/tt/post.log "range_w0_db = 30.0000\nmean_step_w0_db = 2.0000\nrange_w7_db = 45.0000\nmean_step_w7_db = 3.0000\nrange_error_pct = 1.2345\nlinearity_db = 0.0432\nstep_error_db = 0.0567\nmonotonic = 1\nword_error_db = 0.0111\nword_monotonic = 1\n"

# passband
set text ""
foreach f {1e3 1e4 1e5 1e6 1e7 1e8 1e9} g {-20 10 43 44.5 43 10 -20} { append text " $f $g\n" }
put $run/spec/passband/tt/passband.txt $text
put $run/spec/passband/tt/run.log "peak                =  4.45e+01 at=  1.0e+06\nf_low_khz = 81.23\nf_high_mhz = 36.54\npeak_gain_db = 44.5\n"
put $run/spec/two_tone/tt/post.log "tone_mv = 49.91\nim3_low_dbc = -41.23\nim3_high_dbc = -37.64\nim3_dbc = -37.64\n"
put $run/spec/noise/tt/run.log "irn_nv = 12.34\n"
put $run/spec/power/tt/run.log "power_mw = 6.78\n"
put $run/spec/loop/tt/run.log "vref_error_mv = 0.0456\namp_headroom_v = 0.654\ncrossover_hz        =  1.5e+06\nloop_gain_1khz_db = 61.5\nphase_margin_deg = 77.7\n"
put $run/spec/startup/tt/run.log "settle_us = 0.55\n"
put $run/spec/step_dac/tt/run.log "dv0_mv = 111.1\ndv7_mv = 155.5\ndv_shift_mv = 0.0321\n"

# mismatch, range and gain_step samples
foreach s {1 2} offset {1.0 3.0} step {0.1 0.3} r0 {27.0 28.0} pct {7.5 9.5} settle {21.5 27.5} {
    put $run/spec/mismatch/slow_cold_sample_$s/post.log "range_w7_db = 44.0\nmean_step_w7_db = 2.9333\nlinearity_db = 0.05\nstep_error_db = $step\nmonotonic = 1\n"
    put $run/spec/mismatch/slow_cold_sample_$s/run.log "Doing analysis\noffset_mv = $offset\n"
    put $run/spec/range/slow_cold_sample_$s/post.log "range_w0_db = $r0\nrange_w7_db = 44.0\nrange_error_pct = $pct\n"
}
proc transient {tau} {
    set text ""
    for {set k 0} {$k <= 120} {incr k} {
        set t [expr {$k * 1e-7}]
        set after [expr {max(0.0, $t - 2e-6)}]
        set on [expr {$t >= 2e-6}]
        set out [expr {$on * (0.05 + 0.02 * exp(-$after / $tau))}]
        set vcn [expr {1.6 - $on * 0.1 * exp(-$after / 3e-7)}]
        append text [format " %.6e %.6e %.6e %.6e\n" $t $out 0.7 $vcn]
    }
    return $text
}
foreach where {slow_cold_sample_1 slow_cold_sample_2} settle {21.5 27.5} tau {2e-6 3e-6} {
    set text ""
    foreach record {step_0_0 step_0_1 step_1_0 step_1_1} { append text "$record.txt: output settles in $settle us, vbn moves 5.00%, vcn moves 100.00 mV\n" }
    append text "settle_us = $settle\nvbn_settle_us = 0.000\nvcn_settle_us = 1.900\nvbn_dip_pct = 5.000\nvcn_move_mv = 100.000\n"
    put $run/spec/gain_step/$where/post.log $text
    put $run/spec/gain_step/$where/step_0_0.txt [transient $tau]
}
set text ""
foreach record {step_0_0 step_0_1 step_1_0 step_1_1} { append text "$record.txt: output settles in 3.3 us, vbn moves 5.00%, vcn moves 100.00 mV\n" }
append text "settle_us = 3.3\nvbn_settle_us = 0.000\nvcn_settle_us = 1.900\nvbn_dip_pct = 5.000\nvcn_move_mv = 100.000\n"
put $run/spec/gain_step/tt/post.log $text

# Records of the modes plot: a 20 mV tone at 1 MHz over a known level, 20 points a period
proc tone_record {first last level {bias {}}} {
    set text ""
    for {set k 0} {$k <= 600} {incr k} {
        set t [expr {$k * 5e-8}]
        set out [expr {($k >= $first && $k < $last ? $level : 0.0) + 0.02 * sin(2.0 * acos(-1) * 1e6 * $t)}]
        set vcn [expr {$k < 40 ? 1.6 : 1.6 - 0.1 * exp(-($k - 40) * 5e-8 / 3e-7)}]
        set columns [list $t $out {*}$bias $vcn]
        append text " [join [lmap value $columns {format %.6e $value}]]\n"
    }
    return $text
}
put $run/spec/gain_step/tt/step_0_0.txt [tone_record 40 200 -0.006 0.7]
put $run/spec/fast_settle_far/tt/far_0_0_0.txt [tone_record 100 300 0.010]

# Power-down and fast-settling benches
put $run/spec/pd_current/tt/run.log "pd_current_ua = 0.0123\n"
put $run/spec/wake_up/tt/post.log "level settles in 11.110 us, gain in 12.340 us, vbn in 0.850 us, vcn in 2.220 us, final swing 40.00 mV\nwake_us = 12.340\nwake_level_us = 11.110\nwake_gain_us = 12.340\nwake_vbn_us = 0.850\nwake_vcn_us = 2.220\n"
proc release_log {name records zero peak capture {offset {}}} {
    set text ""
    foreach record $records {
        set phase [string index $record end]
        append text [format "%s.txt: released on the %s, level settles in %.3f us, step %.3f mV\n" $record \
            [expr {$phase ? "peak" : "zero crossing"}] [expr {$phase ? $peak : $zero}] [expr {$phase ? $capture : 0.5}]]
    }
    append text [format "%s_us = %.3f\n%s_peak_us = %.3f\ncapture_mv = %.3f\n" $name $zero $name $peak $capture]
    append text "tone_mv = 45.000\nwindow_us = 0.800\n"
    if {$offset ne {}} {
        append text [format "offset_us = %.3f\n" $offset]
    }
    return $text
}
set records {settle_0_0 settle_0_1 settle_1_0 settle_1_1}
put $run/spec/fast_settle/tt/post.log [release_log settle $records 1.234 5.678 12.345 0.123]
foreach s {1 2} zero {1.1 1.4} peak {6.0 7.0} capture {20.0 30.0} offset {0.31 0.52} {
    put $run/spec/fast_settle/slow_cold_sample_$s/post.log [release_log settle $records $zero $peak $capture $offset]
}
set records {}
foreach common {0 1} { foreach change {0 1} { foreach phase {0 1} { lappend records far_${common}_${change}_$phase } } }
put $run/spec/fast_settle_far/tt/post.log [release_log far $records 2.5 16.5 27.2]

# model
set keys {}
for {set w 0} {$w < 8} {incr w} { lappend keys cell_gain_db_$w [expr {2.0 + $w / 7.0}] }
for {set w 0} {$w < 8} {incr w} { lappend keys cell_pole_hz_$w 3e8 }
lappend keys mux_on_db -0.05 mux_off_db -0.02 buffer_db -0.5 buffer_pole_hz 4e8 out_cm_v 0.85
lappend keys couple4_corner_hz 30e3 couple2_corner_hz 50e3 couple1_corner_hz 40e3 out_couple_corner_hz 20e3
set text "# fixture parameters for the datasheet tests\ncorner tt\n"
foreach {k v} $keys { append text "$k $v\n" }
put $run/spec/model/tt/params.txt $text
set text ""
for {set w 0} {$w < 8} {incr w} { for {set c 0} {$c < 16} {incr c} { append text "$w $c [format %.6f [gain $w $c -0.6]]\n" } }
put $run/spec/model/tt/model_gains.txt $text
set text ""
foreach w {0 7} { for {set c 0} {$c < 16} {incr c} { append text "$w $c [format %.6f [gain $w $c]]\n" } }
put $run/spec/model/tt/transistor_gains.txt $text
put $run/spec/model/tt/command.log "error_db = 0.123\n"
put $run/spec/logic/tt/command.log "failures = 0\nunknowns = 0\n"
put $run/spec/flow/tt/command.log "setup_slack_ns = 1.234\nhold_slack_ns = 0.0567\nviolations = 0\nword_rate_mhz = 10\n"

# core
put $root/datasheet_core/spec/values.csv "row,where,value,unit,netlist\nsection_gain,tt,11.789,dB,layout\n"
put $root/datasheet_core/report.json "{\"verdict\": \"PASS\", \"figures\": {\"pga_group4.area_um2\": 35000.4}, \"checks\": {\"drc\": {\"items\": \[{\"name\": \"pga_group4\", \"status\": \"pass\", \"text\": \"no violation\"}\]}, \"lvs\": {\"items\": \[{\"name\": \"pga_group4\", \"status\": \"pass\", \"text\": \"50 devices and 12 ports match\"}\]}, \"pex\": {\"items\": \[{\"name\": \"pga_group4\", \"status\": \"pass\", \"text\": \"1787 fF of wiring\"}\]}, \"faults\": {\"items\": \[{\"name\": \"input_finger\", \"status\": \"pass\", \"text\": \"caught by lvs\"}\]}, \"spec\": {\"items\": \[{\"name\": \"section_gain\", \"status\": \"pass\", \"text\": \"fixture\"}\], \"notes\": \[\]}}}\n"

# model sweep
set text ""
for {set w 0} {$w < 8} {incr w} { for {set c 0} {$c < 16} {incr c} { foreach f {1e4 1e5 1e6 1e7 1e8} d {-6 -0.2 0 -0.3 -6} {
    append text "$w $c $f [format %.6f [expr {[gain $w $c -0.6] + $d}]]\n" } } }
put $root/datasheet_sweep/tt.txt $text

# pending lists
set reach "cerastep:spec:fast_settle    $out_of_reach\ncerastep:spec:fast_settle_corners    $out_of_reach\n"
put $root/datasheet_pending.txt $reach
put $root/datasheet_pending_model.txt "cerastep:spec:model_agreement    the model bench is left out of this fixture\n$reach"
set text ""
foreach row {pd_current_typical pd_current_corners wake_up fast_settle fast_settle_corners fast_settle_offset
        fast_settle_offset_corners fast_settle_far fast_settle_far_peak} {
    append text "cerastep:spec:$row    the power-down and fast-settling benches are left out of this fixture\n"
}
put $root/datasheet_pending_modes.txt $text

# Mark the fixtures as generated, since JSON and CSV carry no comment
put $root/datasheet_GENERATED.txt "datasheet_run/, datasheet_core/, datasheet_sweep/, and the datasheet_pending lists\nare written by tests/make_datasheet_fixtures.tcl. Edit the generator, not them.\n"
puts "make_datasheet_fixtures: wrote the datasheet fixtures under $root"
