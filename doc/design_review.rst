Design review findings
======================

The following table lists the findings R1 to R20, R22, R23, R24 and R26 of the "Design review of the QUARP plan", the change each one brought to "QUARP Architecture", and the test or run that covers it. R10 to R14 come from the review of the library, array and core work (section 3 of that review), R15 to R20 from the review of the core's rework and the closed loop (section 4), and R22 to R26 from the review of the closed loop and the layout plan (section 5); of that section, R21 and R25 are not in the table yet.

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 24 24 24

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - Runs of the UP/DN-swap fault never end.
     - high
     - With the pump reversed, vctrl stays at 0 V and the VCO runs at 0.3 MHz to 1.6 MHz. An 80-cycle run at 2 kHz then costs 10 min to 20 min of CPU time.
     - The lock bench runs in segments and gives up (lock_cycles = 81) at cycle 5 when vctrl has moved less than 50 mV, and at cycle 30 when the VCO period is still below T_ref/2. The cold-start current is limited to about ten times the largest locked I_tune ("QUARP Architecture", sections 2 and 3).
     - The lock bench (benches/lock.sp) runs in segments and ends as not locked after 50 VCO periods with vctrl within 50 mV of 0 V, and at cycle 30 with the VCO above twice fref; tests/test_tunepll_lock.py runs both ends on a made-up block. tests/faults/updn_swap.patch is written, but no [[fault]] runs it and no swapped schematic was simulated, because the lock bench is not in ``signoff run`` (quarp:fault:updn_swap, quarp:miss:lock_runtime).
   * - R2
     - Device capacitance on V_bias pulls f_c/f_tune out of row 2.
     - high
     - M3 and M4 sized for a 1.4 mV threshold spread load V_bias with 34 fF to 64 fF against a C_bias of 100 fF, and the ratio drops to about 1.44.
     - Both devices carry I_tune at equilibrium, so their mismatch does not move f_c. They are drawn small (about 3 µm², at most 5 fF) and left out of the mismatch budget. A bootstrapped pMOS in its own n-well is the option where more area is needed ("QUARP Architecture", section 4).
     - On the schematic, by row vbias_share of signoff/tunepll.toml: the openloop bench prints the capacitance on V_bias other than C_bias, with the array's wiring, at all 45 points (4.7 % to 5.9 %, ``signoff sim`` at commit 26ee043, "QUARP TunePLL core", section 5.4). M3 and M4 are 0.8 µm by 1 µm. Rows fc_ratio and fc_ratio_ac and the extracted share need the lock bench and the layout and are open under tunepll:spec:fc_ratio, tunepll:spec:fc_ratio_ac and tunepll:spec:vbias_share.
   * - R3
     - A static phase offset moves f_c through the proportional path.
     - high
     - At 2 kHz and 85 °C a whole cycle of pump charge is about 3 fC. Short switches at sf, 85 °C leak 2.6 pA, which needs φ_0 = 0.44 and shifts f_c/f_tune by 18 %.
     - The error budget carries k_p·φ_0 at 2 % or less. Leakage on C_loop is held below 2.5 % of the pump current by long switches whose off side is driven to vctrl, and the switch charge is cancelled ("QUARP Architecture", sections 3 to 5).
     - The hand value k_p·φ_0 is computed by the analysis and checked in test_static_offset. The lock bench prints phase_offset_pct: 3.9 % at 2 kHz and 0.70 % at 50 kHz (typ, 27 °C, run by hand at commit eb79eea). The other corners were not run, and the comparison of the measured I_tune shift with k_p·φ_0 is not built (quarp:miss:lock_offset).
   * - R4
     - Ripple read at every time point includes displacement current.
     - high
     - A micrometre of itune wire next to a net that swings 1.2 V in 1 ns carries 35 nA, which reads as about 57,000 % of a 61 pA I_tune.
     - Ripple is taken from i(itune) averaged over T_ref/100, a window the filter cannot resolve either, and the itune net is a shielded route ("QUARP Architecture", section 2).
     - The lock bench takes the ripple from the exact charge of i(itune) over windows of T_ref/100, and tests/test_tunepll_lock.py holds a 2 ns spike of 100 pA to about 1 %. Measured on the schematic at typ, 27 °C only (1.41 % at 2 kHz, 0.42 % at 50 kHz, run by hand at eb79eea); the row on the extracted netlist needs the layout (tunepll:spec:ripple).
   * - R5
     - The .ac figure is not taken at the locked operating point.
     - medium
     - ngspice solves a fresh operating point from the DC values of the sources. A vdd given only as the start-up ramp is then 0 V, and the block is unpowered during .ac.
     - The vdd source carries ``dc 1.2`` and the I_sens source ``dc 1u`` beside their transient functions ("QUARP Architecture", section 2).
     - The lock bench's vdd carries ``dc 1.2``, its control sets it to 0 V for the cold start and back for the .ac, and it prints ac_vdd and ac_itune_err_pct; tests/test_tunepll_lock.py holds both on a made-up block. On the schematic the .ac operating point is not found (op stops with 'timestep too small' at typ, 27 °C), so there is no figure (quarp:miss:lock_ac).
   * - R6
     - The mismatch budget leaves no margin for the error of a 40-sample σ.
     - medium
     - A σ from 40 samples has a relative standard error of 11 %. A design at the former 7.1 % budget reads above 8 % for 12 % of the seeds.
     - The design target is 6 %. M3 and M4 leave the budget, and the X and Y ratio devices are held to 1.6 %, which gives 5.0 % in total ("QUARP Architecture", section 5).
     - Row fc_ratio_sigma, and ``make mc N=500`` set against the 40-sample figure. These are not built yet and are open in the pending list under tunepll:spec:fc_ratio_sigma, quarp:flow:mc and quarp:block:tunepll.
   * - R7
     - The run-time budget is two to three times too small.
     - medium
     - ngspice needs about 1.17 ms per time point on 123 PSP devices. An 80-cycle lock run then takes 40 s to 65 s, and sign-off alone 53 min to 74 min on two cores.
     - Lock runs end 12 cycles after lock and swap-fault runs at cycle 5. The budget is rebuilt from a timed schematic run, and benches are made cheaper instead of dropping corners ("QUARP Architecture", section 5).
     - The lock bench prints its own transient CPU time: 630 s for 47 cycles at 50 kHz and 810 s for 55 cycles at 2 kHz (typ, 27 °C, run by hand at eb79eea), 13 s to 15 s a reference cycle against 1 s. The bench is therefore not in ``signoff run`` and the budget is a listed miss (quarp:miss:lock_runtime, quarp:miss:ci_budget). The openloop bench's figures of the former cells are in "QUARP TunePLL core", section 7.
   * - R8
     - Loop gains differ between lead and lag.
     - low
     - An UP pulse stops at the fvco edge, which the (1 + k_p) ramp brings forward. K_P and K_I are therefore 1.4 times smaller on the lag side, and settling is slower there.
     - The analysis and the Verilog-A model keep the two sides apart ("QUARP Architecture", section 3).
     - In part by test_lag_gains, test_response_side, test_roots_closed_form and test_settling of the hand analysis, and by tests/test_tunepll_loop.py, which compares the lock bench's records at typ, 27 °C with the per-cycle acquisition model: at the records of e70a7f9, 32 cycles against 32 at 50 kHz and 39 against 26 at 2 kHz, on the factor of 1.5 itself (at 4a30a67, before the pump's and the reset's changes, 36 and 44, the latter outside). The Verilog-A model is not built (quarp:view:veriloga).
   * - R9
     - Slope factors and the K_I formula were ambiguous.
     - low
     - The slope factor range of 1.25 to 1.4 lay below the kit's own (1.33 to 1.44 for hv nMOS and 1.49 to 1.82 for hv pMOS), and two slope factor symbols could be read either way round.
     - The symbols are n_t for the V_thvco devices and n_i for the V-to-I device, and the current table spans the kit's range ("QUARP Architecture", section 3).
     - By test_K_I, test_table_point, test_table_text and test_table_slope_order of the hand analysis, by test_vthvco_follows_the_slope_factor_and_the_ratio (V_thvco of the comparator's DC sweep at typ, 27 °C, 50 kHz against n_t·U_t·ln 1.5, n_t from the kit's model at the trip, record of ``make tunepll-record`` at commit 4f11e19), and by row comparator_vthvco at all 45 points (-2.3 % to +1.0 %, ``signoff sim`` at commit 26ee043).
   * - R10
     - The gate of M2 loads V_bias and stood in no budget.
     - high
     - M2 carries I_sens = 1 µA with its gate on V_bias. An lv nMOS of 10 µm by 1 µm puts 31 fF there, which pulls f_c/f_tune to about 1.48.
     - M1 and M2 are matched lv devices near the minimum size in moderate inversion. The 6 % line of the error budget holds every capacitance on V_bias (M2, M3, M4 and wiring), and only junctions on pA nodes must be thick-oxide ("QUARP Architecture", sections 4 and 5).
     - M1 and M2 are sg13_lv_nmos of 0.5 µm by 0.5 µm, the only thin-oxide devices, which test_thin_oxide_only_on_the_microamp_path holds. The V_bias share is printed by the openloop bench at all 45 points and bounded by row vbias_share (4.7 % to 5.9 % on the schematic, ``signoff sim`` at commit 26ee043). Rows fc_ratio and fc_ratio_ac on the extracted netlist need the lock bench and the layout and are open under tunepll:spec:fc_ratio and tunepll:spec:fc_ratio_ac.
   * - R11
     - Open-loop benches that fix vctrl do not fix I_tune.
     - medium
     - An hv pMOS of 1 µm by 10 µm at vctrl = 0.75 V gives 0.15 pA at ss, −40 °C and 1.32 nA at ff, 85 °C, a span of 8,600, where the locked I_tune at 2 kHz spans 65 pA to 137 pA.
     - The open-loop benches force I_tune into the master of the copies at 2·V_thvco·C_vco·f, with V_thvco measured at that corner, and the V-to-I is characterised apart ("QUARP Architecture", section 3).
     - Rows openloop_ratio_ac and openloop_ratio_step of signoff/tunepll.toml at 45 points, with the I_tune of each printed, and the vtoi bench, which gives the V-to-I's current against vctrl at every corner and temperature ("QUARP TunePLL core", sections 4 and 5). Every point lies in the band by either measure with the present comparator (2.037 to 2.225 by .ac, ``signoff sim`` at commit e35bd13); with the former one 2 of 45 lay above it.
   * - R12
     - The C_unit study had no column for node parasitics.
     - medium
     - 6 % of C_bias is 6.0 fF at 100 fF and 3.9 fF at 65 fF, so 5 fF of M3 and M4 alone break the line below about 85 fF, before M2 and wiring are counted.
     - The study gives the fixed capacitance on V_bias as a share of C_bias and rejects any unit above 6 % ("QUARP Architecture", section 5).
     - The V_bias share table of "QUARP C_unit study" (section 5), from ``make cunit`` at commit 681f259 and the wiring of ``signoff run signoff/prims.toml`` at commit 38774d0. Every unit under 100 fF is rejected, and 100 fF keeps 5.08 %. The core's V_bias share on the drawn block is not measured yet and is open under quarp:block:tunepll.
   * - R13
     - The C_unit study needed switches that no work item had sized.
     - medium
     - The leakage limit on C_loop falls from 0.12 pA at 100 fF to 0.06 pA at 50 fF, against 2.8 pA for an hv pMOS of 1 µm by 1 µm at ff, 85 °C.
     - The study gives off current against channel length and the switch length each unit needs, the arrays stay parametric in C_unit, and the charge-pump work confirms the choice ("QUARP Architecture", section 5).
     - The leakage tables of "QUARP C_unit study" (section 4), from ``make cunit`` at commit 681f259: no unheld switch of up to 10 µm meets the C_loop limit, and a switch held at vctrl needs 4.42 µm at 100 fF. The charge pump's leakage at ff and sf, 85 °C, is not built yet and is open under quarp:block:tunepll.
   * - R14
     - Shielding every pA node would load V_bias.
     - medium
     - A Metal3 route between side shields and Metal2 and Metal4 planes costs about 0.5 fF/µm, so 10 µm on V_bias takes the whole 6 % line at 100 fF. The shields also use Metal2 to Metal4, the only metal under the arrays.
     - Only itune and the node of C_loop are shielded. V_bias and C_vco stay short inside the outline of the array and count in the 6 % line ("QUARP Architecture", sections 2 and 5).
     - In part by the route bench (benches/route.sp), which prints cap_af_per_um of the extracted route_test cell at every corner of the primitive library, and by the openloop bench's V_bias share, which counts the array's own wiring of 0.691 fF. The V_bias net of the drawn block and its extracted share come with the layout and are open under tunepll:spec:vbias_share.
   * - R15
     - The core's device sizes break row 3.
     - high
     - Threshold units of 1 µm² and copies of 4 µm² gave 15.3 % for the 1σ of f_c/f_vco by .ac and 11.4 % for V_thvco (40 samples, typ, 27 °C, 10 kHz, open loop), against 8 %.
     - Threshold units wide and short in weak inversion, copies of at least 30 µm², and a mismatch table per source ("QUARP Architecture", section 5).
     - The threshold units are sg13_hv_pmos of 8 µm by 1.6 µm and every copy that sets a time constant is 2.5 µm by 15 µm (test_copies_that_set_a_time_constant_are_large). The hand estimate from the kit's mismatch files is 5.2 % at the slope factors of the typical point and 5.4 % at the low end of the kit's range (quarp/tunepll/matching.py, "QUARP TunePLL core", section 3). Row openloop_ratio_sigma and its stretch row at 6 % hold the 40-sample spread of f_c/f_vco on the schematic: 6.55 % by the step with the present comparator (``make tunepll-mc`` at commit 16a8728), within the row and above the stretch row, which `signoff run` prints as missed; the former comparator gave 4.59 %. test_thvco_sigma_against_the_hand_estimate holds the 40-sample spread of V_thvco (2.94 % against 3.17 % by hand, the same run) to the hand estimate within a factor of 1.5. Row fc_ratio_sigma on the closed loop needs the lock bench and is open under tunepll:spec:fc_ratio_sigma.
   * - R16
     - Sizing cannot bring the comparator's delay to 2 %.
     - high
     - The delay follows t_d/(T/2) = sqrt(2·ΔV·C_d/(G·k·n_t·U_t·C_vc))/ln 1.5 at every f_ref. Six variants reached 5.6 % at best at typ, 27 °C, 50 kHz and 14 % to 23 % at the extremes of f_ref and temperature, and the first core's 9 % to 32 % put 8 of 30 open-loop ratios above the band.
     - The decision starts at its gain stage's switching point on a small node, with starved self-biased stages to logic levels; only a ratio of matched devices may add hysteresis ("QUARP Architecture", section 3).
     - In part. Five comparators that hold the decision at its switching point were drawn and run and none came near; a sixth line kept the former topology and shrank its decision node from 9.7 fF to 1.9 fF, with a gain-stage source set by replicas and bounded ramp clamps, and the core now uses it ("QUARP TunePLL core", section 2.6). The lengthening reads 2.3 % to 9.2 % at typ and -0.4 % to +13.3 % over the corners (``signoff sim`` of the vco bench at commit 840249b), against 5.2 % to 16.0 % and -4.5 % to +25.3 % before, still beyond the 2 % line, which stands in the pending list under tunepll:spec:vco_delay/schematic. Row vco_edges counts fvco's extra edges at all 45 points with nominal devices (none).
   * - R17
     - Acquisition from above is slow at 50 kHz.
     - high
     - vctrl must climb 0.38 V to 0.51 V before I_tune halves, on k_i·I_bound. A per-cycle model driven by the simulated V-to-I locked at 44 to 53 cycles at 50 kHz against 26 to 33 at 2 kHz, and C_vco-cut runs at 50 kHz did not lock by cycle 30.
     - The acquisition analysis gains the climb term, and the loop gets an aid that makes the climb short at every f_ref ("QUARP Architecture", section 3).
     - The aid is built: a flip-flop that finds DN already high at an fvco edge adds eight times the pump's current to DN's until the next fref edge ("QUARP TunePLL core", section 9). The lock bench gave 36 cycles at typ, 27 °C, 50 kHz; ff, 85 °C at 50 kHz was not run, because the bench is not in ``signoff run`` (tunepll:spec:lock_cycles).
   * - R18
     - Run cost follows VCO periods before lock.
     - high
     - With UP and DN swapped at 2 kHz the VCO runs at 632 kHz to 1.29 MHz, 1,400 to 2,900 periods by cycle 5, 23 min to 48 min a run.
     - Runs end as not locked when vctrl has moved less than 50 mV after 50 VCO periods, the budget is stated per VCO period, and the acquisition aid bounds the VCO periods per reference cycle ("QUARP Architecture", sections 2 and 5).
     - The lock bench's early end by VCO periods is built and tested on a made-up block (tests/test_tunepll_lock.py). The swap fault's runs were not made, so their time is not known (quarp:fault:updn_swap). With the aid the typ, 27 °C run at 2 kHz counted 60 fvco edges up to cycle 53, where its lock was found.
   * - R19
     - A self-biased stage's current is set by its own switching point.
     - medium
     - An hv inverter of 0.3 µm by 0.45 µm at its switching point draws 0.64 nA at ss, −40 °C and 496 nA at ff, 85 °C, and two such stages at ff, 85 °C take all of row 4.
     - Every self-biased stage is starved by an I_tune copy and counted in M ("QUARP Architecture", section 3).
     - Every inverter of the comparator and logic is starved by an I_tune copy, and row comparator_current prints the comparator and logic in units of I_tune at all 45 points: 37 to 55 (``signoff sim`` at commit 840249b), within the plan's M ≤ 100; the former comparator read 60 to 183, mostly through a gain-stage source that copied a master of another length. Row openloop_idd bounds the running core's supply current at 0.6 µA at all 45 points.
   * - R20
     - The signed systematic budget did not close.
     - medium
     - The units' gates (+5.7 %), the V_bias load (−3.9 %), the comparator (+4 %) and the ± lines at 9 % sum to +14.8 % at slow.
     - The two MOS shares are matched within 1 %, the comparator is held to 2 % at typ, the ± lines combine by root sum of squares, and the bench prints the terms at every point ("QUARP Architecture", section 5).
     - The openloop bench prints the share of C_vco on vc, the share of C_bias on V_bias, their gap, the comparator's lengthening of the period, the slope-factor ratio, their signed sum and the ratio's own error at every point. Row openloop_share_gap holds the gap within ±1 % (-0.24 % to +0.95 %, ``signoff sim`` at commit e35bd13) and row openloop_terms the signed sum within ±10 % at all 45 points; the sum is 2.1 % to 19.1 %, outside the line at 9 of 45 points through the comparator's lengthening of the period (35 of 45 with the former comparator), and stands in the pending list under tunepll:spec:openloop_terms/schematic.
   * - R22
     - The .ac figure of row 2 cannot be measured, and its failure voids every lock run.
     - high
     - With only vctrl held, the relaxation VCO and the phase detector stay free, and op stops with "timestep too small"; sign-off voids the whole run at that error, so two held-back lock runs that had locked gave no figure.
     - The .ac point also holds vc above its upper trip through 1 Ω and fref low; it must converge at every point and sample ("QUARP Architecture", section 2).
     - In part. The lock bench holds vc at vdd and the detector's outputs off, each through a bench resistor altered from 1e15 Ω to 1 Ω, keeps fref at its dc value of 0 V, flattens vdd's ramp and moves the I_sens step out before the operating point, and gives no fc_ratio_ac from a point off vdd. tests/test_tunepll_lock.py runs it on a made-up block with a free-running relaxation VCO (tests/cases/lock_stub_relaxation.sp): with the hold the .ac figure is within 1 % of its hand value at vdd, and without it op fails. Newton's method, gmin and source stepping miss the point on the block, so it comes from the pseudo-transient, whose step follows T_ref (T_ref/25) since commit 4a30a67. At typ, 27 °C the point was found at 2 kHz (fc_ratio_ac 2.081, I_tune within 0.03 % of its transient mean) and at 50 kHz (2.065, 0.29 %), where a step of 20 µs had missed it (records of ``make tunepll-record`` at 4a30a67). In a deck of the held block alone, run by hand at 45 corner, temperature and reference points with vctrl held near typ's locked values, the point was missed at 16 ("QUARP TunePLL core", sections 9.3 and 9.4, quarp:miss:lock_ac). No other lock run was made, because the lock bench is not in ``signoff run`` (quarp:miss:lock_runtime).
   * - R23
     - The hot-corner phase offset breaks the 2 % line.
     - medium
     - At fast, 85 °C, 2 kHz the failing lock run gains 1 fC to 2 fC a cycle in the DN direction; DN's and UP's currents differ by 1.5 to 1.9 times and the pump's buffer sits 38 mV to 40 mV above vctrl.
     - Pump currents equal within 5 %, buffer offset within 5 mV, switch charge counted, and |φ_0| within 6.3 % at every point as an own row ("QUARP Architecture", section 3).
     - In part. benches/pump.sp holds vctrl at its locked value, drives the pump's switches and prints the switches' own charge; own rows pump_balance and pump_offset run at 30 points in ``signoff run``. The pump's ratio in units of one geometry, the aid's idle current to vss and a capacitor on the buffer's output, whose kick by the switches' edges had put 0.97 fC a cycle on vctrl at fast, 85 °C, 2 kHz, bring all 30 points to 0.972 to 1.013 and -0.53 mV to +0.18 mV, with the reset pulse's charge within ±0.016 fC (``signoff sim`` at 1a84a5f, "QUARP TunePLL core", section 9.8). tests/test_tunepll.py compares the recorded currents and charges with I_tune/16 and current times length, and K_I from one DN pulse on C_loop with 2·ln 1.5·(n_t/n_i)·k_i·C_vco/C_loop from the measured n_i (0.1054 against 0.1020, pump record at ea466c9). The phase-offset row stands in signoff/tunepll.toml and, its lock bench being outside ``signoff run``, is measured by hand at 30 points ("QUARP TunePLL core", sections 9.9 and 9.12). The lock bench now runs with gmin at 1e-15 S, because ngspice's default conductance put about 1.4 pA on vctrl there, which had held seven 2 kHz runs at offsets of 16 % to 35 %. With both changes, 2 kHz at 85 °C still misses: typ locks at +32.5 % and fast and slow do not lock (quarp:miss:lock_hot). The planted-charge test of φ_0 against Q_p/Q_1 moves the offset by 0.69 of the hand value at typ, 27 °C, 50 kHz and stands as a listed miss (quarp:miss:phase_offset_charge). Under mismatch the pump's ratio spreads with σ = 0.127 (quarp:miss:pump_mismatch).
   * - R24
     - The CPU budget does not close.
     - high
     - The lock bench costs 9.8 s to 15 s of CPU a reference cycle (1,500 to 1,600 time points at 6.6 ms to 7.8 ms each), and every loosening of the simulator's options stopped ngspice at the loop cell's edges.
     - The loop cell and the V-to-I converge at ngspice's default tolerances with every node on a DC path, the loop cell's starved gates share starve devices by rail, the lock bench costs at most 0.7 s a cycle, and the budget table is kept from measured run lengths ("QUARP Architecture", section 5).
     - Open. A loop cell of 62 devices on shared rails was drawn (benches/study/loop/attempt1.sp): at the bench's settings it takes 1,018 points and 3.3 s a cycle at 50 kHz against the present cell's 1,352 points and 6.4 s, but it does not lock at 50 kHz and stops at 2 kHz, and at the default tolerances every run stopped within six cycles; attempt 2, its loop cell on the core's bias and VCO, stopped at both references. The bench's XSPICE edge counter makes ngspice reduce trtol from 7 to 1; with an analog counter in its place the bench stopped in the comparator's first decisions at the cold-start current, and 10 fF on the comparator's and state's nodes let the free core run at the default tolerances at the cold-start current and at 50 kHz but not at 2 kHz. The free-running core alone stops at the default tolerances in one run in three at the locked currents and costs 0.6 s a period at the bench's settings, so the 0.7 s line cannot be met by the loop cell ("QUARP TunePLL core", section 9.7, quarp:miss:lock_defaults, quarp:miss:lock_runtime, quarp:miss:ci_budget).
   * - R26
     - Benches stop in the operating point off the table's points.
     - medium
     - The openloop bench stopped in its operating point at fast, 60 °C, 31 kHz, at typ, 27 °C, 20 kHz with vdd at 1.14 V, and in samples 8, 21 and 40 of its 40-sample row, which therefore has no figure.
     - Benches start a running VCO from a state they define and hold every free loop open where they need an operating point ("QUARP Architecture", section 8).
     - In part. The openloop, lock and pump benches step their pseudo-transient by T_ref/25 over 20·T_ref. Two holds of the openloop bench's comparator state for its transients' operating points (by .ic, and by bench conductances switched on for them) each let samples 20 and 36 run but stopped another sample in its first operating point, so the bench keeps its former form and samples 20 and 36 stop ("QUARP TunePLL core", section 9.11, tunepll:spec:openloop_ratio_sigma); the pump bench holds vctrl through a bench conductance and takes its operating point at 0.5 V, which let all ten of its -40 °C points run. Own rows openloop_between_ac and _step (60 °C, 31 kHz) and openloop_supply_ac and _step (27 °C, 20 kHz, vdd 1.14 V and 1.26 V) run in ``signoff run``. The lock bench starts cold, with every node at 0 V; at 1a84a5f, four of its 30 runs stopped in ngspice, three in the comparator's first decisions at the cold-start current (quarp:miss:lock_ngspice), and it was not run off the table's points or at 1.14 V and 1.26 V (quarp:miss:lock_runtime).
