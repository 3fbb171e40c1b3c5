Design review
=============

The receiver's plan was reviewed before any design work (R1 to R10). A second reading of the plan
and the specification added the cases S1 and S2, and a review of the first landing, which put the
whole receiver on the schematic, found L1 to L7. A reading of the plan for the drawn core and the
model found D1 to D4. A review of the drawn core and the model found V1 to V5, and a reading of
the plan beyond the specification (the whole receiver drawn, then power-down and an adaptive
decision level) found M1 to M5. A review of the whole receiver drawn found W1 to W6, and a check
of the work that they asked for found G1 to G5. A reader given only the specification, the
README's design of the modes and the cells tried to break the modes before they were built and
found N1 to N10. Every finding was shown with a failing case.

Rows are rows of signoff/autia.toml and of the limits it includes, which `signoff run
signoff/autia.toml` runs at the five corners (tt, ss_hot, ss_cold, ff_cold, ff_hot). Tests are
pytest functions under tests/, run by `make test`. The figures quoted come from runs on the
schematic of every block for R1 to R10, S1, S2 and L1, L2, L4, L5. Those of L3, L6, L7 and D1 to D4
were run with the drawn core extracted (capacitance only) and the other blocks as schematics.
Those of V1 to V5 and W1 to W6, G1 to G5 were run with every block extracted, unless an entry says
otherwise. M1 to M5 and N1 to N10 concern the modes. Their cells are built and drawn, each
cell alone is signed off by its own configuration (signoff/autia_ctrl.toml, signoff/autia_dl.toml,
signoff/autia_core.toml, signoff/autia_bias.toml, signoff/autia_sf.toml), and the receiver's mode
rows are in signoff/autia.toml at the five corners; the figures quoted for them come from a
full run at d03571b (README, Status of the modes). The PRBS15 and 8b10b-like records, the loop's
fitted floor and ceiling in the model and the mode plots are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - A bias that never starts passes. At ss_cold with a 100 us ramp and the core stuck at zero
       current, t_start measured against its own final value reads 0 us, power reads 0 mW under
       its lone maximum, and offset samples from a dead operating point read 0 mV and shrink the
       3 sigma.
     - High
     - Every post script checks the bias core current (v(nr) over a replica of the core's rsil)
       against 0.75 to 1.35 times its 10 uA design value before it prints a figure, in the
       transient and, for ac, zin, loop and noise, in the operating point, which must agree with
       the transient within 2 %. Steady states come from transients. The startup bench prints
       ibias_ua and istart_ua, and a start whose steady current leaves the window reads the
       record's length as its start-up time.
     - Rows bias_startup, bias_current_low, bias_current_high and startup_branch_off. Tests
       test_post.py::test_bias_checked_first, test_bias_outside, test_operating_point,
       test_missing_bias, test_startup_never_starts and test_startup_bias_high.
   * - R2
     - Offset misses at the hot corners as budgeted, and the fast and hot corner was missing. At
       ss_hot the reference current is 11 % low (it follows VT/R) and with Zt of 2.3 to 2.55 kOhm
       gives -5 to -6 mV, plus about 7 mV of random 3 sigma. At ff, bcs and 105 C it is 18 % high,
       +6 to +7 mV, a case no corner held.
     - High
     - Corner ff_hot (ff, bcs, 3.0 V, 105 C) is in the limits, with offset there. Zt at tt is held
       near 1.6 kOhm and the reference current is 20 uA at tt. The row is met on its 50 fixed
       seeds with no margin (9.75 mV at ss_hot, -8.81 mV at ff_hot), see L6.
     - Row offset at all five corners, 50 samples each, and row offset_fast_hot_high_supply.
   * - R3
     - The weak-inversion bias, a constant post-amplifier gain and THD exclude each other. At
       ff_cold a strong-inversion pair fed from VT/R loses gain as sqrt(mu VT R), so Zt falls to
       60.0 dBOhm from 64. A weak-inversion pair gives about -14 dBc of HD2 at the THD input.
     - High
     - autia_post sets its gain by a ratio of rsil resistors, with source degeneration between
       split tails. gm Rdeg/2 is 2.5 at tt rather than the planned 3, traded for a lower input
       offset. Zt at ff_cold is 60.46 dBOhm and THD is -60.8 dBc at worst (ss_hot).
     - Rows transimpedance and thd at every corner.
   * - R4
     - The dummy booster loop is under-damped, and no row sees either loop. With a bare 1.5 pF
       the dummy half has a Q of 1.7 to 2.4 (5 to 8 dB near 1 to 1.7 GHz) and rings on vor, while
       outp-outn hides the input resonance under the later poles.
     - High
     - The dummy's photodiode copy is a 50 Ohm rsil in series with 1.5 pF of cap_cmim. The loop
       bench injects at iin through the photodiode model and at dref, and prints the worse half's
       peaking and overshoot and each half's peaking.
     - Rows booster_peaking and loop_overshoot. Tests test_post.py::test_loop and
       test_measure.py::test_peaking_two_pole.
   * - R5
     - The output common mode leaves the comparator's range unchecked: about 1.94 V at 3.6 V and
       -40 C, about 1.14 V at 3.0 V and 105 C, for a level centred at 1.55 V at tt.
     - Medium
     - ac.vcm_v is printed and held to 1.0 to 2.0 V. It reads 1.24 V at ss_hot and 1.93 V at
       ff_cold.
     - Rows output_common_mode_low and output_common_mode_high at every corner.
   * - R6
     - The plan's wiring inverts every bit. vos - vor is negative for a one and an NMOS pair
       inverts, so vos on inp gives 381 wrong bits while an unsigned margin passes.
     - High
     - outp - outn = +A (inp - inn) in every block, and autia_rx wires vor to the post-amplifier's
       inp and vos to inn. The eye measure is signed against the sent bits.
     - Rows function_typical, function and eye_margin. Tests test_measure.py::test_eye_wrong_sign
       and test_post.py::test_link_wrong_sign.
   * - R7
     - The model's planted circuit fault cannot be caught by bw_err_pct. The model is refitted
       from the faulty transistors, so both bandwidths move together.
     - High
     - The model bench prints its own bw_mhz and zt_db beside bw_err_pct, and the project row
       model_bw_mhz (at least 250 MHz) judges the model's own bandwidth. Fault
       follower_length_slip (the follower units entered 16 um long for 1.6 um) takes the chain
       to 41 to 85 MHz in `signoff sim signoff/autia.toml model` on a patched copy; the refitted
       model follows within 3 %, so model_bandwidth still passes and model_bw_mhz fails at every
       corner. Two slips tried first moved too little to be caught at ff_cold: the post-amplifier's
       boost capacitor 100 times too small (272 MHz) and the follower sinks 10 times too narrow
       (384 MHz).
     - Rows model_bandwidth and model_bw_mhz; fault follower_length_slip (fails
       spec:model_bw_mhz). Tests test_fit.py and test_model.py.
   * - R8
     - The random offset budget left out the followers. A follower pair sized for speed (about
       20 um2) alone gives 6.6 mV of 3 sigma.
     - High
     - The followers are 320 um2 each (200/1.6 um) and the post-amplifier's pair 192 um2 each.
       With mismatch in one block at a time at ss_hot the followers give 0.6 mV of output sigma
       and the post-amplifier 1.1 mV.
     - Row offset. The offset bench runs the whole receiver, followers included, with mismatch in
       every device.
   * - R9
     - Bare resistive CG sinks break offset and input resistance. V(iin)/R turns the booster's
       threshold mismatch into a current error (about 3 mV sigma at the output), and at ss_hot
       the sink current falls and Rin rises to 60 to 64 Ohm.
     - High
     - The CG sinks are NMOS devices degenerated by rsil. Rin is 57.3 Ohm at ss_hot.
     - Rows input_resistance and offset at every corner.
   * - R10
     - The peaking budget named the wrong corner. At ss_hot gm1 and gm2 fall and the input
       inductance doubles, so zeta drops to about 0.84 times its tt value, 2.4 to 2.8 dB if tt
       sits at 1.5 dB.
     - Medium
     - ss_hot is taken as the binding corner, with a target of at most 1 dB at tt. The worse half
       peaks by 0.28 dB at tt and 0.63 dB at ss_hot.
     - Row booster_peaking at every corner.
   * - S1
     - The MCU pad and ESD sit directly on iin, but every bench put the whole 1.5 pF behind the
       photodiode's 50 Ohm, which damps the booster resonance. With 0.75 pF on the pin, an
       under-damped input stage could peak above 3 dB with no row to show it.
     - High
     - The pad and ESD share is stated as up to 0.75 pF of the 1.5 pF. The ac, loop and link
       benches take a parameter cpad that moves that share onto iin, and the loop bench subtracts
       the pad's current so that it reads the current into the regulated cascode. With the booster
       load drawn narrow (doc/failures.md, "Booster load too wide") the case holds the limits at
       every corner: at most 1.79 dB of peaking, 21 % overshoot, a bandwidth of at least 290 MHz
       and no bit error.
     - Rows booster_peaking_pad, loop_overshoot_pad, bandwidth_pad, eye_margin_pad and
       function_pad, at every corner with cpad = 0.75 pF.
   * - S2
     - Offset was never checked hot at 3.6 V, where the bias mirrors see the most drain voltage.
     - High
     - The bias mirrors are cascoded: ibc moves 0.17 %/V at tt and 0.15 %/V at ff and 105 C, so
       the supply adds well under 1 mV. The case first failed on the random part of the offset
       (-12.95 mV). After the offset work in doc/failures.md it reads -9.56 mV on its 50 seeds
       and 9.64 mV on 200 other seeds (doc/offset_population.md).
     - Row offset_fast_hot_high_supply (ff_hot at 3.6 V, 50 samples).
   * - L1
     - A fresh machine fails the tests. tests/test_measure.py imports scipy, which
       requirements.txt did not list, so `make check` stopped with ModuleNotFoundError where scipy
       was never installed.
     - High
     - requirements.txt lists numpy, scipy and pytest. `make` builds a fresh environment in
       build/venv from it and puts its bin first on PATH for every step, the sign-off's post
       scripts included, so a missing package fails everywhere.
     - Make targets deps and test, which `make check` and .ci/run call.
   * - L2
     - The link bench's photocurrent returned to a floating node. benches/prbs7.inc connected Ipd
       between pd and vss, a net nothing else touches at the deck's top level, held only by the
       1 TOhm rshunt. rshunt=1e12 hides any such net in every bench.
     - High
     - autia/prbs.py returns Ipd to node 0, and benches/prbs7.inc is generated again. rshunt stays,
       since the operating points of some mismatch samples need it.
     - Tests test_benches.py::test_bench_nets_connected (every deck under benches/ with its
       includes there, every top-level net on two elements or more), test_dangling_net_found
       (tests/cases/dangling.sp must fail) and test_bench_includes_read.
   * - L3
     - The start-up circuit was never made to work. Both supply ramps start the core before the
       ramp ends (t_start read 0 us at every corner), and a ramp's displacement current can
       start a core whose start-up circuit is broken.
     - High
     - The startup bench adds a start from the dead state: the supply at its value, the core's
       gates held at zero current (ngate at 0, pgate at the supply) by .ic during the operating
       point, then released. t_start_us is the worst of the three starts, timed from the supply's
       reaching 90 % of its value or from the release, and the post script checks that the core
       is dead at the release and that each record runs at least 30 us past its start. A start
       that fails prints its record's length as t_start_us, and ibias_ua is the lowest steady
       current of the three starts (the highest where one lies above the window and none below
       it). The dead start settles in 0.44 us (ff_cold) to 0.67 us (ss_hot).
     - Rows bias_startup and bias_current_low. Fault bias_startup_never_kicks, which wires the
       kick device's gate to ngate: every start then stays dead at every corner and t_start_us
       reads the record's 130 us. Tests test_post.py::test_startup, test_startup_worst_start,
       test_startup_never_starts, test_startup_never_settles, test_startup_not_dead_at_release
       and test_startup_short_record.
   * - L4
     - A comment in the limits was wrong. The ff_hot corner's comment said the reference current
       is highest there, but it is highest at ff_cold (12.33 uA of core current against 11.64).
     - Low
     - The limits were copied again from the corrected lock, and the reason of the row
       offset_fast_hot_high_supply and the case S2 no longer repeat the error.
     - The sign-off's lock check, which compares signoff/autia.limits.toml with the lock.
   * - L5
     - Two documentation folders and two review tables. This file held only S1 and S2, while
       R1 to R10 sat in a separate file under docs/.
     - Low
     - Every document is under doc/, and this table holds every finding.
     - No test, since a document's place needs none.
   * - L6
     - The offset row has no margin: 9.75 mV at ss_hot on the 50 fixed seeds, and about 10.6 mV
       at ss_hot and 10.1 mV at ff, bcs, 105 C and 3.6 V on 200 other seeds. The mean is Zt at
       the corner times the reference current's error, and Zt spreads 2.07 times across the
       corners. The random part is mostly the post-amplifier (1.1 mV sigma) and the followers
       (0.6 mV).
     - High
     - The post-amplifier pair and the followers are drawn as separate units, the bias mirror
       PMOS are 6 um long, and ibc is 2.4 % over twice the core current so that the reference
       errs alike at the hot corners. Three recorded attempts (doc/failures.md) miss the 9 mV aim
       on the fixed seeds (worst 9.56 mV at ff_hot, 3.6 V), because about 6 mV is the mean set by
       rsil's spread and temperature coefficient. The 200 other seeds stay below 10 mV (9.03 mV at
       ss_hot, 9.64 mV at ff_hot, 3.6 V). The missed aim is listed in signoff/pending.
     - Rows offset and offset_fast_hot_high_supply. `make offset-population`, recorded in
       doc/offset_population.md.
   * - L7
     - The stretch bandwidth is missed where Zt is highest: 283 MHz at ss_hot against 350 MHz.
       Rd's rise with temperature and wcs lowers the vos pole.
     - Low
     - Not fixed. The bandwidth at ss_hot is 292 MHz on the extracted core (283 MHz before,
       on the schematic), lifted by the segmented Rd, whose body capacitance now sits mostly
       on inner nets. A Zt that spreads less needs a gain or reference scheme other than rsil
       loads and a VT/R reference, which the specification's rsil loads and L6 rule out here.
     - Row bandwidth_stretch, printed and gating nothing.
   * - D1
     - A planted fault in a drawn cell's schematic reaches no simulation once its layout is
       extracted.
     - Medium
     - Circuit faults go into cells that stay schematic, or their patches change the layout
       script too. bias_startup_never_kicks patches autia_bias and follower_length_slip patches
       autia_sf, neither of which is drawn.
     - Faults bias_startup_never_kicks (row bias_startup) and follower_length_slip (row
       model_bw_mhz), each caught at every corner.
   * - D2
     - The core's single-finger mirror devices and single-bar resistors cannot be drawn common
       centroid or interleaved.
     - Medium
     - autia_core is cut into 44 separate 6/2 um mirror units (M0 2, M4 2, M3s 20, M3d 20),
       ABBA halves of M1 and M2, and rsil chains (Rd and Rs 10 segments, Rb 5, R0 and R4 25),
       each segment shortened for its contact heads. The offset was closed on this netlist, and
       layout/autia_core.tcl draws it common-centroid and interleaved.
     - LVS in `signoff run signoff/autia_core.toml`, which matches the drawn units and segments
       to the netlist; layout fault layout_cg_gate_via.
   * - D3
     - A crossing kept as a row needs a corner, which every locked row would then run at.
     - Low
     - Crossings are kept as project rows on a locked corner with a changed parameter, such as
       offset_fast_hot_high_supply at ff_hot with vdd = 3.6 V and
       startup_branch_off_cold_high_supply at ss_cold with vdd = 3.6 V. Crossings that need
       another process or passives corner are listed in signoff/pending with that corner.
     - `make crossings` (crossings/autia_crossings.toml, 14 crossings), recorded in
       doc/crossings.md. Rows offset_fast_hot_high_supply and
       startup_branch_off_cold_high_supply.
   * - D4
     - The sign-off's Python steps could run in another environment than the Makefile's.
     - Medium
     - The Makefile puts build/venv/bin first on PATH for every recipe, so the post scripts that
       `signoff run` starts use the same environment (see L1).
     - Make targets tt, test and signoff.
   * - V1
     - A row fails inside the ranges while the sign-off passes: at ss devices, bcs passives,
       -40 C and 3.0 V the transimpedance read 59.79 dBOhm, and no locked corner paired slow
       devices with the lowest rsil.
     - High
     - The locked ss_cold corner takes bcs passives. Three attempts to take the device corner
       out of the post-amplifier's gain missed (doc/failures.md): each either kept the ss_cold
       figure under 60.3 dBOhm or took the offset at ff_hot and 3.6 V over 10 mV. The row
       stands unmet in signoff/pending with its best figure.
     - Row transimpedance at ss_cold (unmet, pending).
   * - V2
     - The Rd and Rs arrays had no dummy bars, and both end bars were the signal half's.
     - Medium
     - Every resistor array of the core, the post-amplifier and the followers has a dummy bar at
       both ends, shorted and tied to vss, so that every active bar has a neighbour on either
       side. The bias cell's lone chains have none. The core's arrays keep the ABBA order inside the dummies, so
       their end bars are still both the signal half's; the post-amplifier's and followers'
       arrays have one end bar of each half.
     - LVS in `signoff run signoff/autia_core.toml` (dummies dropped as shorted); rows offset and
       offset_fast_hot_high_supply on the extracted receiver.
   * - V3
     - The model fault's patch claimed that only the model's row catches it.
     - Low
     - tests/faults/follower_length_slip.patch says that the chain falls well below 250 MHz,
       which the bandwidth row would also catch, and that model_bw_mhz catches a slip that
       bw_err_pct misses, since the fit follows the circuit. Its layout follows, since the
       followers' script reads the sizes from the netlist.
     - Fault follower_length_slip in signoff/autia.toml (row model_bw_mhz).
   * - V4
     - The chain peaked by 1.2 dB at ss_hot, about 13 mV of ISI, the first bit after a
       transition 27 % over its level.
     - Medium
     - The ac bench prints peaking_db, the chain's transimpedance above its 10 MHz value, and the
       project row chain_peaking holds it to 1 dB at every corner. The boost capacitor went from
       24.6 to 23.3 um; the drawn receiver peaks by 0.81 dB at ss_hot.
     - Row chain_peaking.
   * - V5
     - The sinks stood 41 mV above saturation at ff_hot, although the cell said saturated.
     - Medium
     - The ac bench prints sink_margin_v, the least margin of replicas of the common-gate and
       reference sinks biased from the receiver's ibc (benches/sink_probe.inc), and the project
       row sink_saturation_margin holds it to 0.1 V. The mirror units went from 6/2 to 16/2 um:
       113 mV at ff_hot. The ac bench also prints threshold_ua, the photocurrent where outp -
       outn crosses zero, and iin_v, the pin's DC level, which the datasheet tables at every
       corner.
     - Row sink_saturation_margin; tests/test_probes.py keeps the replicas equal to the core's
       units and resistor chains.
   * - W1
     - A locked row was unmet, and the attempts worked on the smaller part of its spread. The
       transimpedance read 59.79 dBOhm at ss_cold against 60. Zt spanned 59.79 to 66.56 dBOhm
       over the corners, most of it rsil's +3100 ppm/K in Rd, and every recorded attempt had
       changed the pair's gm.
     - High
     - The macro was compacted first (W3). A first gain step, 923 Ohm of degeneration, met the row
       at 60.15 dBOhm with 9.67 mV of offset at ff_hot, 3.6 V. It was replaced by a chain gain
       that falls with temperature (G2): the post-amplifier's tails take their current from a
       threshold branch in the bias, the Vgs of a weak-inversion NMOS across an rsil, with
       959 Ohm of degeneration. Zt now reads 60.42 dBOhm at ss_cold, and the offset at most
       8.97 mV (ff_hot, 3.6 V). Both attempts are in doc/failures.md.
     - Rows transimpedance, offset and offset_fast_hot_high_supply; `make crossings` (doc/crossings.md).
   * - W2
     - CI took 43.7 minutes against 30. The autia configuration's rows took 1808 s and its faults
       689 s, with the link bench at about 545 s a run, three whole receivers simulated for
       130 us in the start-up bench, and the start-up fault rerun at five corners.
     - Medium
     - The start-up fault stands only in signoff/autia_bias.toml, on the bias cell alone. The
       start-up bench lets the solver choose its step (at most 0.5 us), the link bench takes at
       most 100 ps, and the bias transients of the offset and ac benches at most 10 ns. The three
       starts, every row, corner and fault remain. The eye margin moved by less than 0.001 mV at
       tt and ss_cold, and the start-up time by 4.4 ns at ss_hot. `make` runs the typical benches
       side by side. .ci/run prints the time of pytest and of each configuration.
     - The CI log's times; rows bias_startup, eye_margin and bias_alone_startup.
   * - W3
     - The macro was 45 % blocks (772.3 x 373.7 um) and had 2 MHz of bandwidth margin: 252 MHz at
       ss_hot against 250, 18 MHz below the blocks' own.
     - Medium
     - The core's and the post-amplifier's port spines face across the post-amplifier's
       capacitor strip, vos runs under it and vor over it, the followers stand on the
       post-amplifier with pop and pon straight up, and the bias stands on the core. The macro
       is 501.7 x 349.0 um (0.175 mm2); with the 979 Ohm degeneration it read 264.5 MHz at ss_hot.
     - Row macro_bandwidth, DRC, LVS and LEF in `signoff run signoff/autia_rx.toml`.
   * - W4
     - Row startup_branch_off_cold_high_supply ran at ss_cold, whose bcs passives give the bias
       core a third more current, so it no longer tested the case it was made for (wcs passives,
       -40 C, 3.6 V). The block configurations' corner comments said "the highest input
       resistance" for the bias and the post-amplifier.
     - Medium
     - The row stands in signoff/autia_bias.toml at two corners of its own, ss and ff devices
       with wcs passives at -40 C and 3.6 V, on the bias cell's own bench, which now prints
       istart_ua with the same replica probe (about 0.1 nA at both). Each block configuration's
       corner comments say what the corner holds for that block.
     - Row startup_branch_off_cold_high_supply in `signoff run signoff/autia_bias.toml`.
   * - W5
     - The model's records described a receiver that no longer existed: they were made with only
       the core extracted.
     - Low
     - `make model-records` reran on the receiver with every block extracted. The README and the
       datasheet name that run.
     - doc/model_records.md, from `make model-records`.
   * - W6
     - Two small copies were left by the restructuring: autia/population.py parsed values.csv
       itself, and benches/post_alone.sp wrote the 200 fF loads itself.
     - Low
     - autia/population.py reads through autia.runs. The post-amplifier's and the followers'
       benches load their outputs with the comparator_load subcircuit.
     - tests/test_records.py (population through the run reader).
   * - G1
     - The gain step alone would break the macro's row: about 3 MHz at ss_hot for each 0.1 dB of
       gain, from 252 MHz.
     - High
     - The macro was compacted first (W3), then the gain was set with the macro's row and the
       chain's peaking in the acceptance.
     - Rows macro_bandwidth (`signoff run signoff/autia_rx.toml`) and chain_peaking.
   * - G2
     - "A gm that falls with temperature" was the wrong condition, and no size was given. A share
       gm x R_rsil falls only where gm falls faster than rsil rises (3100 ppm/K).
     - Medium
     - The condition and its size are taken as given. Attempt 1 (the threshold current less one
       core current) met the ratio with 3.24 dB but lost the bandwidth at ss_hot (255 MHz).
       Attempt 2 (the threshold current alone, 26 uA at tt) gives 4.01 dB. Its start-up is that
       of the bias core, since the branch runs from the core's mirror, and it is shown at every
       corner by the start-up bench. A later power-down stops it with the core.
     - Rows transimpedance, offset, bias_startup and chain_peaking; doc/failures.md.
   * - G3
     - The reference is not flat in temperature: the bias core carries about 9 % more current at
       -40 C than at 105 C once the passives are divided out, and ff_cold's offset is 8.29 mV
       with Zt at its least.
     - Medium
     - Every attempt in doc/failures.md records the offset at ff_cold and ss_cold beside the hot
       corners.
     - Row offset at ss_cold and ff_cold.
   * - G4
     - Current cannot buy back a larger pair's bandwidth, since the pair's gates load vos and vor,
       whose pole is Rd x C.
     - Low
     - No attempt enlarged the pair. The power left under the 18 mW row is recorded with each
       attempt.
     - Row power.
   * - G5
     - Rewording W4's reason would ease a row: at bcs passives the detector wins easily.
     - Medium
     - The row is held at its own case (W4), not reworded.
     - Row startup_branch_off_cold_high_supply at ss_wcs_cold_high and ff_wcs_cold_high.
   * - M1
     - The level shifters have no defined state without vddl: with vdd at 3.3 V and vddl at 0 V
       the latch keeps a random or old state, and a share of parts comes up on.
     - High
     - The latches are replaced by ratioed input stages, which hold no state without vddl (the
       latches' weak side also cost the receiver its operating point, doc/failures.md). A
       vddl-present detector in the vdd domain (six vddl-gated NMOS against a 0.2 uA pull-up, with
       hysteresis) opens en's set path and gates the outputs to off and fixed while vddl is absent
       or low, also with en and auto left high by an unpowered MCU. Falling trip 75 to 124 mV above
       the input stages' switching level, extracted, five corners.
     - Rows ctrl_wrong_states, ctrl_trip_margin, ctrl_supply_absent in signoff/autia_ctrl.toml and
       vddl_absent_current on the receiver; fault ctrl_detector_gate in both.
   * - M2
     - Parking outp at vss turns a follower hard on in power-down, and pulling the
       post-amplifier's outputs low draws 3.7 mA through its loads.
     - High
     - A PMOS header opens each follower's drain, then outp is parked low and outn high (autia_sf).
     - signoff/autia_sf.toml; rows powerdown_current, powerdown_output_zero.
   * - M3
     - In power-down the photodiode pin leaves the rails or draws supply current under light.
     - High
     - iin and din shorted to vss, Rb cut at its vdd end, the common-gate gates pulled low, the
       reference sink's gate switched (autia_core). Pin at -40.8 mV with 400 uA at ss_hot, core vdd
       current at most 15.5 nA at ff_hot.
     - Row core_off_pin in signoff/autia_core.toml; rows powerdown_pin, powerdown_current.
   * - M4
     - The adaptive loop's time constant was ten times too long, and its rows would not fit CI.
     - Medium
     - Cint 6.1 pF with a sense pair of 11 uS: tau 2.4 to 3.8 us at a 12 uA mean over five corners
       (extracted loop alone). Cint is preset to 16 to 24 uA of sink during a 1.7 to 2.5 us window
       on adapt's rise.
     - Rows dl_time_constant, dl_preset, dl_window and dl_wake in signoff/autia_dl.toml; rows
       wakeup_adaptive (0.44 us worst) and wakeup_adaptive_restarts on the receiver.
   * - M5
     - Neither adding to nor replacing the 20 uA reference works as written: 0 to 24 uA cannot
       be reached by an added sink, and an unclamped replacement winds up in darkness.
     - High
     - The 20 uA sink is switched off in adaptive mode; the loop's sink is a 13-unit floor (6.1 to
       8.8 uA) plus a wide sink clamped at 247 to 361 uA, the integrator clamped by replicas.
     - Rows dl_floor and dl_ceiling in signoff/autia_dl.toml; rows adaptive_dark_zero and
       adaptive_light_back on the receiver.
   * - N1
     - With one header shared by both followers, a follower's drain current found a 0.3 to 0.57 mA
       path through the other's park in power-down.
     - High
     - One header for each follower's drain (XHEAD_P, XHEAD_N).
     - signoff/autia_sf.toml; row powerdown_current.
   * - N2
     - The loop's sink on dref stayed on in fixed mode and doubled the reference.
     - High
     - The wide sink's gate is pulled to vss and ibd is switched off while adapt is low
       (dl_fixed_sink, dl_fixed_supply at most 0.01 uA).
     - Rows dl_fixed_sink, dl_fixed_supply in signoff/autia_dl.toml.
   * - N3
     - A switch in the reference sink's drain ate its saturation margin.
     - Medium
     - The switch is on the sink's gate (pass switch and pull-down), not in its drain.
     - Row sink_saturation_margin (0.225 V at ss_hot, 0.330 V at tt, schematic loop with the
       extracted blocks).
   * - N4
     - Headers on Rd were not needed for the power-down budget and cost bandwidth.
     - Low
     - No Rd header; Rb headers only.
     - Row bandwidth.
   * - N5
     - With the bias off, its output lines floated and decayed slowly, so blocks were half on.
     - Medium
     - ibc, ibp, ibf and ibd are pulled to vss while on is low.
     - signoff/autia_bias.toml; rows powerdown_current, powerdown_entry_current.
   * - N6
     - A dark fibre nulled against the chain's offset reads as noise, not as a zero.
     - Medium
     - A floor of about 7 uA of sink (6.1 to 8.8 uA), so a dark fibre reads a clear zero; the
       fixed reference's error no longer enters the offset.
     - Row dl_floor; row adaptive_dark_zero.
   * - N7
     - At 0 to 24 uA the margin of 10 mV is thin at ss_cold with a 3 mV offset budget.
     - Medium
     - Run on the receiver at five corners; the loop alone settles within 0.19 mV at every
       corner.
     - Row adaptive_small_margin: 12.3 mV at ss_cold, 13.0 mV at ff_cold, thin.
   * - N8
     - The loop's own offset terms (mirror mismatch, finite gain, clamp leakage) enter the decision
       level.
     - Medium
     - A 400 um2 pair in weak inversion with a strong-inversion load, clamps that draw nothing at
       an operating point.
     - Row dl_settled_offset; adaptive_offset on the receiver, 1.48 mV at ff_hot.
   * - N9
     - A vddl detector that only gates the outputs leaves a latch in a random state; one whose trip
       is below the write level lets a half-written latch through.
     - High
     - No latch is left: the input stages follow their inputs, the detector opens en's set path
       and gates the outputs, and its trip is ratioed to the stages' switching level (75 to 124
       mV above it, extracted).
     - Rows ctrl_trip_margin and ctrl_trip_margin_mismatch in signoff/autia_ctrl.toml.
   * - N10
     - The loop's power at 0 to 400 uA and its current in fixed mode were not budgeted.
     - Low
     - ibd and the loop's mirror are off in fixed mode; extra power 0.036 to 0.062 mW at the 20 uA
       mean (loop alone).
     - Row dl_power; row adaptive_extra_power (0.097 mW at tt).
