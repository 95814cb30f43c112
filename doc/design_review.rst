.. --------------------------------------------------------------------------
.. design_review.rst  review findings and their coverage
.. --------------------------------------------------------------------------

=============
Design review
=============

1. Review of the plan
=====================

The plan was reviewed before any circuit existed. Each reviewer worked concrete
cases through it and reported only faults that could be shown. The plan was
fixed as below, and no limit was eased. Table 1 lists every finding with the
test or run of this project that covers it.

.. list-table:: Table 1. Findings on the plan
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A z copy of the x stage on the integrating nodes gave Q 1.65 for a set
       Q of 2, railed TA1 at the lowest code through push-pull mismatch, and
       added about 176 uVrms at lp.
     - serious
     - gm-C integrators on C1 and C2, DDCCs only add and buffer, no z port.
     - rows q_mismatch and f0_shift_with_q; project row low_code_nodes
       (operating point at f = 0, q = 0 over 10 mismatch samples).
   * - 2
     - A z tie closed a second loop through each integrating DDCC with about
       20 deg of margin, while a bench broken at x to CB read 60 deg.
     - serious
     - Loop removed with fix 1. The loop bench takes the return ratio in
       place with a Tian probe.
     - row ddcc_phase_margin (loop bench) at every corner; project row
       kick_decay (current kick into d1 and x of every DDCC in place).
   * - 3
     - Capacitance at node r put a pole at g_q / C_R, so f0 moved 9 % to 13 %
       between Q 0.708 and 2.
     - serious
     - The TA on output carries 4 times op, so r is a 1 / (4 g_q) node.
     - row f0_shift_with_q at every corner.
   * - 4
     - Follower bandwidth inside the loop gave Q 1.67 for a set Q of 2 at a
       100 kHz follower.
     - serious
     - U1 follower bandwidth of 1 MHz or more, TA gm pole budgeted.
     - row q_mismatch (typical); project row q_high_code (f = 63, q = 47,
       slow_cold).
   * - 5
     - At f0 the TA inputs carry Q times the input, so bp clipped although
       the 1 kHz LP THD passed.
     - serious
     - TA range of 100 mV peak for 1 % THD.
     - project stretch row bp_thd_at_f0 (q = 16 and 47, slow_cold), printed
       and not gating.
   * - 6
     - At 85 C the wells are held by junctions, not by RMOS, and a leakage
       difference between the wells gives tens of mV at x.
     - serious
     - Source forward bias below 0.3 V, x offset budgeted at 30 mV, junction
       areas and n-well diodes in every bench.
     - row well_forward_bias (85 C at every process corner); project rows
       well_x_offset (85 C) and well_x_offset_corner (corner temperature).
   * - 7
     - RMOS and pair noise at the hp summer reach lp at unity gain, over
       300 uVrms in all.
     - serious
     - CB 0.5 pF, RMOS of 100 GOhm or more at 85 C, pair of 100 um2, U2 and
       U3 out of the lp path.
     - row noise_lp at every corner, with the shot noise of the well
       junctions added (section 3, case 2).
   * - 8
     - The default gmin of 1e-12 S per junction outweighs RMOS when cold,
       so the well DC is an artefact.
     - serious
     - gmin 1e-15 S in every bench.
     - bench welldc prints the well DC error at the corner temperature
       (project rows well_dc_corner and well_x_offset_corner, both listed
       in signoff/pending); see finding 7 of table 2.
   * - 9
     - Code 0 on either bank turned a TA off.
     - minor
     - One unit leg always on in each bank.
     - project rows bank_f_ratio, bank_q_ratio (all 128 codes) and
       low_code_nodes.
   * - 10
     - RMOS rises by 1e5 to 1e6 from hot to cold, so the wells settle in
       hours after a cold power-up.
     - minor
     - Settling to be stated from a long transient; a settle mode is later
       work.
     - not run yet; listed in signoff/pending (cold_recovery).
   * - 11
     - The sensor shunt returned its current into vcm.
     - minor
     - Sensor DC level from the bench, shunt to ground, vcm buffered.
     - bias_block bench (vcm impedance at 1 kHz); the fixture of every
       biquad bench.
   * - 12
     - Output mirrors of 50 um2 gave sigma(Q) near 4.8 %.
     - minor
     - Output mirrors of 170 um2 (pfet) or 60 um2 (nfet) or more.
     - row q_mismatch, 30 samples.

2. Review of the first circuit
==============================

The first circuit changed the plan in seven places: a sense port xs on the
ddcc for the loop probe, low-Vt pair devices, the kit's n-well diode model,
a shot-noise estimate of the well junctions, the bias currents, the x offset
under mismatch and the simulator options. A reviewer who had no part in the
design worked cases through each change with single-cell runs and a few
whole-biquad runs. Table 2 lists the findings.

.. list-table:: Table 2. Findings on the first circuit
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The FVF local loop (s, M1, d1, M3) had -27 deg of margin near 30 MHz
       at typical. A cell in the ddcc_gain set-up grew from its operating
       point into a 10 MHz limit cycle, which the probe at xs could not see
       and the 2 us steps of the CI transients did not excite.
     - serious
     - 0.3 pF MIM from d1 to vss. The kick decays to 1e-4 of its early swing
       at every corner.
     - project row kick_decay (0.2 ns steps, kick into d1 and x of every
       cell in place) at every corner.
   * - 2
     - The in-place U1 return ratio held the filter's own two-integrator
       loop, so it was below unity at 10 Hz and rose through 0 dB at 13 kHz.
     - serious
     - Node a is held by 1 F to vss in the loop bench. A hold to vcm sent
       TA1's current into the vcm buffer and made the U1 return ratio lead
       by 267 deg, which the margin code now refuses.
     - loop bench; test test_phase_margin_refuses_a_right_half_plane_pole.
   * - 3
     - Control-language names (x$cell.vprobe) and a setplot to a missing
       plot voided the loop and noise runs.
     - serious
     - Names written as x{$cell}, setplot dropped.
     - loop and noise benches at every corner.
   * - 4
     - The whole-biquad operating point failed and ngspice fell back to a
       transient one with lp 1.44 V below vcm.
     - serious
     - Nodesets on the filter nodes, the wells and s, d1, d2 and gp of every
       DDCC, a warm-up solve before the measured ones, a shunt of 1e-15 S on
       every node above 0 C, and the loop probe pointing from x to xs, the
       orientation that converges. The measurement refuses a run whose log
       shows the fallback outside the warm-up. The shunt moves the typical
       class-AB bias (signoff/pending, sim_shunt).
     - every biquad bench with a post script (test
       test_command_refuses_a_transient_operating_point).
   * - 5
     - The DDCC x offset (sigma near 70 mV) lands on lp, notch and bp, and
       at slow and hot, 1.6 V, the worst sample takes lp outside the TA op
       compliance of vcm +- 0.3 V during the THD test.
     - serious
     - None yet: the offset is set by the pseudo-resistor DC path.
     - listed in signoff/pending (ddcc_x_offset); project row low_code_nodes
       holds the nodes under mismatch at typical.
   * - 6
     - Shot noise of 2 q I undercounts a junction near zero bias by a factor
       of about 2.
     - minor
     - 2 q I coth(V / 2 n U_T) per junction from the operating point.
     - noise bench; tests test_junction_shot_forward_and_reverse and
       test_junction_shot_tied_junction.
   * - 7
     - gmin of 1e-15 S still sets the wells when cold: 136 mV to 140 mV
       below their input mean at slow_cold. 1e-16 S and lower do not
       converge there.
     - minor
     - Kept, and stated in the datasheet; the cold well DC is printed.
     - welldc bench at slow_cold.
   * - 8
     - The n-well diode capacitance factors are held at 1.0, while the kit
       gives 0.85 to 1.12 by process.
     - minor
     - Comment corrected; both wells move together, so gain is unaffected.
     - none needed.
   * - 9
     - The vcm buffer output impedance peaked at 240 kOhm near 200 kHz and
       lifted hp by 7.7 dB and notch by 6.8 dB above the band.
     - serious
     - Buffer tail and output stage at 400 nA and 3.2 uA, Cc of 2.5 pF. A
       peak of about 3 dB near 270 kHz from node r remains.
     - project rows hp_notch_peak and lp_stopband (resp bench), listed in
       signoff/pending; vcm loop in row local_loop_phase_margin.

3. Cases from a second reading of the plan
==========================================

Four more cases were raised by reading the plan and the specification. Each
was checked against the circuit as built.

1. Well charge trapped at a cold power-up. Not built yet. No settle pin
   exists, and the recovery transient at -40 C from discharged capacitors has
   not been run. The case is listed in signoff/pending (cold_recovery).
2. Shot noise of the well junctions was missing from .noise. Fixed: the noise
   bench adds 2 q I coth(V / 2 n U_T) for every source and drain junction of
   every device in the six pair wells, through the measured transimpedance
   from each well to lp, before it prints vn_uvrms.
3. No configuration gates DRC and LVS of the drawn DDCCTA. Not built yet. The
   DDCCTA is not drawn, and an analog configuration needs its locked limits,
   which do not exist yet. Listed in signoff/pending (ddccta_layout).
4. Swapped Q pins pass every transistor run. Fixed for the circuit: the
   bank_codes bench takes the operating point of the tune_bank over all 64
   f0 codes and all 64 Q codes and checks every current ratio (project rows
   bank_f_ratio and bank_q_ratio). Feeding the measured ratios to the model
   waits for the model (signoff/pending, model_bench).

4. Review of the first circuit on transistors and of its repair plan
=====================================================================

The first whole circuit on transistors was read as a design review, with
its clean-clone sign-off run and a few runs at the crossings (R1 to R10),
and the plan for its repair and for the layout was read once more before any
work began (P1 to P5). Table 4 lists each finding with what was done and the
test or run that covers it. No limit was eased.

.. list-table:: Table 4. Findings on the first circuit and the repair plan
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - LP noise 354 uVrms at fast_hot, 245 uVrms of it shot noise of the
       junctions in the two wells of U1.
     - serious
     - CB from 0.5 pF to 1.0 pF (the amendment of the input network,
       section 3).
     - row noise_lp at every corner; noise at q = 47 printed (row
       noise_lp_q2).
   * - R2
     - The pull-up gate hung on a cut-off pseudo-resistor; a 1e-15 S shunt
       moved it by 160 mV.
     - serious
     - gp held at the ib diode through a weak-inversion PMOS set by a
       replica diode (amendment, section 4); no bench shunt.
     - project row gp_leakage (gpbias bench) at every corner.
   * - R3
     - Every biquad bench fell back to a transient operating point at three
       crossings.
     - serious
     - gp on a conducting path, nodesets on the new nodes, no shunt.
     - crossings table (the crossings document), make target crossings.
   * - R4
     - DDCC x offset sigma 71 mV; one sample put a node 782 mV off vcm at
       f = 0, q = 0.
     - serious
     - None found within the input network at the time: the junctions are
       part of the DC path of the wells (amendment, section 1). On the
       current cells, extracted, the sigma is 24.7 mV (typical) and 20.8 mV
       (fast_hot) over 10 samples, within the 30 mV of the row, and 9 of
       10 low-code samples sit within 239 mV of vcm; sample 2 has no
       operating point.
     - project rows ddcc_x_offset (10 samples, typical and fast_hot) and
       low_code_nodes.
   * - R5
     - The loop bench held node a to vcm, which closed a loop through the
       vcm buffer; the crossing was read modulo 360 deg.
     - serious
     - Node a held to vss; the margin code refuses a phase that leads by
       more than 90 deg. lp is held too, as with a held it floated on C2
       and put a resonance near 1 Hz into U1's x loop (design note "Loop
       bench: with node a held, lp floats and U1's x loop resonates near
       1 Hz").
     - pytest on a known unstable return ratio; row ddcc_phase_margin.
   * - R6
     - The FVF loop, the vcm buffer and the vbg loop had no margin in CI;
       the vcm buffer lifted hp and notch by 6.8 dB near 200 kHz.
     - serious
     - Sense ports on the FVF shunt gate, the vcm buffer input and the
       replica gate; vcm buffer mended.
     - locked row local_loop_phase_margin; project rows on the hp and notch
       peak and the lp attenuation above the band.
   * - R7
     - ddcc_gain held x at vcm and lacked x's real load; TA1's unused on
       output loaded hp.
     - serious
     - Three DC cases (every y, yp1 alone, yn1 alone at vydc), the whole
       DDCCTA with its TA at the top f0 code as load, the operating-point
       post; unused TA outputs to vss.
     - row ddcc_gain (and ddcc_gain_drawn once drawn).
   * - R8
     - Well charge set during a cold power-up would hold for hours; never
       simulated.
     - serious
     - Settle pin with transmission gates across the pseudo-resistors
       (amendment, section 5).
     - project rows recovery_nodes and recovery_lp_gain (recovery bench,
       slow_cold).
   * - R9
     - Figures quoted from another commit; replica drain at half the FVF
       density; vbg 60 mV at slow_cold.
     - minor
     - Figures in the documents name their run. The replica drain and vbg
       are unchanged and stated in the datasheet.
     - datasheet.
   * - R10
     - f0 falls from 10.14 kHz at 27 C to 9.19 kHz at 85 C with a constant
       iref.
     - minor
     - No change to the circuit. The datasheet (section 5.1) gives f0 and Q
       at -40 C, 27 C and 85 C on transistors and in the model, and the
       reference current that holds f0 (about 0.15 % per kelvin, half the
       slope of a current proportional to absolute temperature, which would
       over-correct).
     - resp bench at typical over temperature and the model bench over
       temperature (`make model-records`), datasheet table 4 and figure 5.
   * - P1
     - At 85 C the junctions outweigh the pseudo-resistors and x's DC
       weight falls; even linear resistors give 22 mV of x offset sigma.
     - serious
     - Amendment in hand numbers, reviewed as in section 5.
     - project row ddcc_x_offset.
   * - P2
     - At -40 C gmin outweighs the pseudo-resistors, so ddcc_gain is judged
       at a gmin-set bias; ddcc_gain had no post.
     - serious
     - ddcc_gain has the operating-point post. A lower gmin (1e-18 and
       1e-21 S) did not converge. The settle-held start and transient
       measurement is not built yet and stays listed.
     - row ddcc_gain; open item ddcc_gain_cold_dc.
   * - P3
     - Magic extracts no n-well diode and renumbers devices, so the shot
       term would vanish after extraction.
     - serious
     - Well diodes in the DDCCTA wrapper on well ports of the ddcc; the
       shot term is taken from the wrapper diode current and named nets.
     - noise bench at fast_hot on the schematic and the extracted DDCCTA
       (shot term 118.1 and 126.6 uVrms); pytest
       test_shot_term_agrees_on_both_netlists.
   * - P4
     - Drawing before the repair would redraw the bias, sinks and TA
       outputs; the settle pin was left open.
     - serious
     - Drawing began from the sizes of the repaired cell with its settle
       pin. The settle switches changed once more while the cell was drawn
       (transmission gates to PMOS only, finding A1) and were redrawn. The
       crossings ran beside the drawing on the first repaired cell, so the
       table did not exist before the first device was drawn.
     - crossings table; layout of the DDCCTA.
   * - P5
     - The class-AB bias, the pseudo-resistor change and the settle pin
       change the architecture.
     - serious
     - Reviewed as in section 5.
     - this record.

5. Review of the amendment of the input network
===============================================

The amendment of the input network and bias was read by a reviewer who had
no part in it, with operating-point, noise, loop and settle transients of
the repaired cells at slow_cold and fast_hot. The reviewer found the charge
injection of the settle switches, the closed x loop while settle is high,
the off-state channel current of the switches, the cold well DC and the
conducting gp path as stated. Table 5 lists the faults found.

.. list-table:: Table 5. Findings on the amendment of the input network
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - The n+ diffusion of each NMOS settle switch leaked 0.295 pA from its
       well at fast_hot, 0.74 pA net for a well (47 % of the well diode),
       which the noise post did not count (about 44 uVrms at lp).
     - serious
     - PMOS-only switches in the pair wells, bulk on the well; no n+ on a
       well.
     - row noise_lp at fast_hot; row well_forward_bias.
   * - A2
     - The noise post counted the well-side diffusion of each
       pseudo-resistor (both terminals on the well), so the shot term read
       high (173 uVrms a well where about 123 uVrms was right).
     - minor
     - The noise bench takes each well's diode current at its
       source-to-well bias, which survives extraction too.
     - row noise_lp; pytest of the shot-noise function.
   * - A3
     - The MR table gave one of its two stacked devices.
     - minor
     - Table corrected: 124 MOhm to 267 MOhm, corner 0.6 kHz to 1.3 kHz.
     - project row gp_leakage.
   * - A4
     - MRD takes 42 nA at slow_cold (sink in triode) and 69 nA at fast_hot,
       not 7 % at every corner.
     - minor
     - Figures stated by corner.
     - operating points at the three corners.
   * - A5
     - At slow_cold a settle switch is near 100 kOhm, so under mismatch the
       three of a well are unequal and the well settles at an unequally
       weighted mean.
     - minor
     - None needed: over 30 mismatch samples at slow_cold every filter
       node ends within 48.6 mV of vcm 10 ms after the release.
     - rows recovery_nodes_mismatch and recovery_lp_gain_mismatch (three
       samples); make settle-mismatch (30 samples).
   * - A6
     - Raising settle in operation upsets vcm and every output (vcm
       0.27 V to 0.86 V at slow_cold for 50 us).
     - minor
     - Stated in the amendment and the datasheet: outputs are not valid
       while settle is high.
     - recovery bench.
   * - A7
     - CB of 1.0 pF puts about 1.6 pF on node r against the 1 pF budget;
       the f0 shift is 3.5 % by hand.
     - minor
     - Budget for node r amended to 1.6 pF; qstep run at the crossings.
     - row f0_shift_with_q; crossings table.

6. Review of the rewired summers
================================

U1 now forms -hp = lp - vin - r and U2 forms notch = lp + hp, so that no
well that lp or node r sits on follows vin (design note on the summer wells).
A reviewer who had no part in the change ran the loop, resp, bank_load and
recovery benches on it, and hand-run copies of the resp, loop and noise decks
with the old and the new summers. Start-up with settle (recovery at
slow_cold), the DC levels and swing of the wells, the planted fault and the
benches that read the rewired nodes showed no fault. Table 6 lists the
faults found.

.. list-table:: Table 6. Findings on the rewired summers
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - U1's x loop had 41.2 deg at fast_hot and 44.4 deg at typical
       (locked row ddcc_phase_margin, at least 45 deg), against 54.9 deg
       and 58.6 deg with the old summers. vin and r now sit on U1's well
       B, inside the x loop, and r floats near the 0.9 MHz crossover, so
       the feedback factor rose and the crossover moved from 796 kHz to
       913 kHz. U2 and U3 kept 58 deg.
     - serious
     - CC2 of every DDCC from 0.153 pF to 0.21 pF (drawn too): U1 has
       54.7, 58.0 and 51.4 deg at typical, slow_cold and fast_hot, U2 and
       U3 67 deg or more.
     - row ddcc_phase_margin (loop bench at the three corners).
   * - S2
     - The notch now carries U1's x error at unity (before, it reached the
       notch through -BP/Q), so the notch noise at fast_hot from 10 Hz to
       20 kHz rose from 297 uVrms to 325 uVrms and a 10 mV error at U1's
       input moves the notch DC by 3.3 mV, against 0.03 mV before.
     - minor
     - Stated in the datasheet (section 3); notch added to the nodes of
       the low-code row.
     - hand-run noise deck at notch, fast_hot; row low_code_nodes.
   * - S3
     - The notch null needs lp, which is Q times vin at f0, to cancel
       between U1 and U2, so it is shallower and falls with Q: 33.0 dB at
       q = 16 and 23.7 dB at q = 47 at typical, against 38.9 dB and
       29.6 dB before.
     - minor
     - Stated in the datasheet (section 3). No row holds the notch depth.
     - hand-run resp decks at q = 16 and q = 47, typical.
   * - S4
     - Figures of the 19-unit reference were left after the move to 18
       units: the bank_load pending reason, the TA iset comments and note,
       and the DDCC and bias block fixtures, which ran at 1.0 uA and
       0.4 uA while the bank gives 1.12 uA and 0.45 uA.
     - minor
     - Figures updated; the fixtures take the bank's currents.
     - bank_load at fast_hot; ddcc_gain and bias_block at the three
       corners.
   * - S5
     - The datasheet still described the response of the old summers
       (3.6 dB peak, -30 dB lp floor), and the design note said lp had
       loaded one passive well before, where it sat on the held side.
     - minor
     - Both corrected; the datasheet paragraph is written from the named
       sign-off run.
     - resp at the three corners.

The rewired summers were later withdrawn, with CC2 and the block fixtures
back as before, because the full sign-off run of them lost 3 of the 30
Q-mismatch operating points that the old circuit solves (design note on the
summer wells, section 3). S1 to S5 apply to that arrangement if it returns.

7. Review of the drawn DDCCTA and the repaired input network
============================================================

The landing with the drawn DDCCTA was read as a design review, with its
clean-clone sign-off run, records of LP and BP distortion against amplitude
and power-up transients at the cold crossings. Table 7 lists its findings
(D1 to D7) with what was done and the test or run that covers each. No
limit was eased.

.. list-table:: Table 7. Findings on the drawn DDCCTA
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - With the 1 ms hold, f = 0, q = 16 left lp 212 mV below vcm 10 ms
       after the release at ff, -40 C, 1.95 V (worst node 155 mV at ss),
       because TA3's iset node and on-mirror gate, charged by 3.7 nA, had
       not biased up when settle fell.
     - serious
     - While settle is high every leg of both banks is enabled (the first
       gate of each leg switch is a NOR of its bit and settle), so every TA
       biases up at its top current during the hold. Reviewed first
       (section 8).
     - project row recovery_code_ends (recovery at f = 0 and f = 63,
       q = 16, ff and ss at -40 C and 1.95 V, within 30 mV).
   * - D2
     - No DC operating point at ff, -40 C, 1.95 V, while the power-up
       transient reaches the right state there, so the small-signal figures
       of the cold crossings were missing.
     - serious
     - A command bench (benches/powerup.py) runs a deck from the power-up
       state: the recovery power-up at the deck's codes, then for a DC
       solve a 3000 s transient that lets the wells drain to the point
       that the junction gmin sets, given as nodesets, and for a deck of
       transients the power-up state as .ic. thd and power have a point at
       every crossing. resp, tune, qstep and noise still have none at
       ff, -40 C, 1.95 V, and noise none at ss, -40 C, 1.95 V and tt, -40 C
       (its Sparse solve); they stay open (crossings_cold).
     - project row powerup_lp_gain (fast_hot at -40 C); `make
       crossings-powerup` (the crossings document, section 2.4).
   * - D3
     - f0 moves from 10.94 kHz at -40 C to 9.03 kHz at 85 C with a constant
       iref, and the datasheet said nothing of it.
     - minor
     - Datasheet section 5.1: f0 and Q against temperature and the
       reference current that holds f0; row R10 corrected.
     - resp at typical at -40 C, 27 C and 85 C and the model over
       temperature (`make model-records`).
   * - D4
     - vdd less v(iref) was 246 mV at ss, -40 C, 1.6 V, and the pin had no
       stated compliance.
     - minor
     - Top diode of the bank from 0.42/8 to 2/2, which leaves 0.37 V at
       slow_cold; the pin table states 0.3 V.
     - project row iref_headroom (bank_codes) at every corner.
   * - D5
     - BP at f0 reaches 1 % THD at 50 mV peak with Q 0.708, about 42 dB of
       range against 68.5 dB for LP, and no row looks there.
     - serious for the product, outside the specification's rows
     - Later work (TA range or signal scaling). The BP noise is printed and
       the BP distortion recorded, so the BP range can be stated.
     - noise bench figure vn_bp_circuit_uvrms (q = 16 and, in noise47,
       q = 47); doc/records/thd_bp.csv.
   * - D6
     - The sign-off of the drawn DDCCTA noted a transient-fallback point,
       from ddcc_gain's warm-up solve at slow_cold.
     - minor
     - ddcc_gain takes its source levels from parameters and solves no
       warm-up point.
     - ddcc_gain in both configurations at the three corners.
   * - D7
     - `make` stopped after resp with Error 1 on the first missed project
       row.
     - minor
     - `make` runs every bench of biquad.toml at one corner, lists the
       missed rows at the end and fails only when a bench gives no figure.
     - `make` on a clean clone.

8. Review of the settle-driven bank legs
========================================

The fix of D1 adds a pin to the tune bank, so it was given first to a
reviewer with no part in it. The reviewer patched a copy and ran the
recovery bench at the four cases of D1, at f = 0 with q = 1, 3 and 7, at
f = 19 at the three corners, under mismatch at ss, -40 C, 1.95 V, and
bank_codes and bank_load at slow_cold and fast_hot. With the change every
case of D1 ends within 1.0 mV to 1.6 mV of vcm (116 mV to 224 mV before),
no y input rises more than 79 mV above its well after the release, and
every figure taken with settle low is unchanged. Table 8 lists the faults
found.

.. list-table:: Table 8. Findings on the settle-driven bank legs
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - The planted short-leg fault patch carried the leg switch lines as
       context, which the change rewrites, so it no longer applied and the
       sign-off's fault check would fail.
     - serious
     - Patch made again against the new bank.
     - the faults of `signoff run signoff/biquad.toml`.
   * - B2
     - While settle is high the supply draws more than with settle low,
       which no row or datasheet line stated.
     - minor
     - Stated in the datasheet (section 4) as figures from the fixture's
       preset node voltages.
     - recovery bench, hold_supply_uw.
   * - B3
     - At f = 0, q = 0 the filter oscillates near 2 kHz with node r
       swinging 0.8 V to 1 V, with or without the change and whatever the
       hold, so lp creeps 130 mV to 315 mV off vcm.
     - serious
     - Not mended. The pair of codes is stated as unusable in the
       datasheet and stands in signoff/pending.
     - recovery at ff, -40 C, 1.95 V, f = 0, q = 0 (reviewer's run); row
       low_code_nodes, pending.
