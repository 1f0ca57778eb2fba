SCIRA design review
===================

The plan was reviewed before any circuit was designed, by reading and
arithmetic against the specification and the locked limits. A second reading
of the plan added R11 and R12. Since the core was drawn, every row on the
switches or the comparator is measured on the extracted core. Each finding below gives the failing case, its
severity, the fix and the test or run that covers it. "Covered" means that the
named test or run exists and runs in CI now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - The model had no top-plate attenuation. With 3% parasitic the +95%
       static level reads 1013 on transistors and 998 in the model.
     - high
     - The model takes each array's attenuation, the held-sample gain and
       pedestal and the comparator's offset against common mode from block
       simulations at the same corner.
     - Covered: model_agreement at every corner, at the 8 static levels,
       including the two end levels.
   * - R2
     - 8-bit mode moved only bits 8 to 3, so its eighth decision repeated the
       seventh and the mode had seven effective bits.
     - high
     - Bits 8 to 2 move in 8-bit mode. Bits 1, 0 and the dummy stay at VREF.
     - Covered: the directed RTL test checks seven moves ending at bit 2 in
       every 8-bit conversion, and the function bench fits the 8-bit codes
       (function_tt, function_transfer). The logic bench checks each 8-bit
       code, and sndr_8b runs the model in 8-bit mode. The planted logic
       fault ends the 8-bit conversion at bit 3 and must fail logic_bench.
   * - R3
     - Comparator offset was not budgeted against the range. A -30 mV offset
       clips the end level and the fitted error reaches 1.7 to 2.7 LSB.
     - high
     - 10-bit pair offset sigma at most 5 mV (W x L at least 2.7 um2 each),
       counted with the parasitic inside 23 mV.
     - Covered: static_error_mismatch (8 samples) and static_end_codes, which
       fails if an end level reads 0 or 1023. ``make offset-sigma`` runs 200
       samples of each pair outside CI; the crossings record gives the
       result.
   * - R4
     - The decision was captured on the edge that resets the comparator, so
       at ff every decision could read low.
     - medium
     - An SR latch inside the comparator holds the decision through reset,
       with equal loads on OUTP and OUTN. CLKC comes from a clock-gating cell.
     - Covered: comparator_hold counts latched outputs that do not hold
       through reset. The function row runs the whole ADC at fast_hot.
   * - R5
     - The logic's power budget was below its own flip-flops' clock energy.
     - medium
     - Clock gating on the SAR and output registers, and a budget per
       conversion from the Liberty figures.
     - Covered: power_10b, energy_ratio_8b and power_8b, with the logic's
       power from the routed netlist and the activity of its own gate-level
       simulation in each mode. The logic misses its 24 and 14 pJ budgets by
       about 1 pJ (signoff/pending), while both rows are met.
   * - R6
     - The bottom plates returned to VREF on the edge that starts tracking, so
       a boosted gate faced a top plate near 0 V.
     - medium
     - The falling edge that registers the last decision clears every DP and
       DN, and SAMPLE rises at the next rising edge.
     - Covered: the directed RTL test checks that DP and DN are all 0 at each
       rising edge of SAMPLE. The sampler bench prints each device's largest
       terminal voltages.
   * - R7
     - A rule of 1.95 V between any two terminals could not be met by a
       boosted gate over a grounded body.
     - medium
     - abs(Vgs), abs(Vgd) and abs(Vds) at most 1.95 V, Vbs inside the model's
       range, gate-to-bulk on the boosted gates only while on.
     - Covered: the sampler bench's per-device maxima.
   * - R8
     - The mode register had no reset, and a code did not say its mode.
     - medium
     - The mode register resets to 0 and loads at each conversion start.
       DMODE is registered with DOUT.
     - Covered: the directed RTL test powers up with MODE8 at 0 and at 1 and
       toggles MODE8 at every cycle offset. The function bench labels codes
       by DMODE (function_modes). logic_reset holds MODE8 at 0, 1 and X
       through reset, and the logic bench toggles MODE8 at every offset.
   * - R9
     - The drawn core had no configuration of kind analog, so a layout error
       could land with CI green.
     - medium
     - signoff/scira_core.toml of kind analog with DRC, LVS and extraction.
     - Covered: signoff/scira_core.toml runs DRC, LVS, extraction and
       comparator_delay on the core alone in CI, and its planted faults (a
       contact left out of the layout script, a regular-Vt tail in the
       comparator) must fail lvs and comparator_delay.
   * - R10
     - The comparator bench stopped at 0.05 V common mode, above the last
       decisions.
     - medium
     - The comparator bench also runs at 0.02 V.
     - Covered: comparator_delay at 0.6, 0.3 and 0.02 V.
   * - R11
     - 8-bit mode stuck at one code passes every row, because the endpoint
       fit removes any gain. A reversed or halved transfer passes too.
     - high
     - The static and function post steps check each mode's fitted slope
       (within 10% of ideal), its offset (within 23 mV in 10-bit and 46 mV in
       8-bit mode) and that no regular level reads an end code.
     - Covered: static_transfer and function_transfer, and the post-step
       tests with stuck, halved, doubled and reversed transfers. The case
       held for the plan, whose rows alone could not see it.
   * - R12
     - Comparator offset that moves with common mode under mismatch is seen
       by no row, since the static levels lie far from mid-scale.
     - medium
     - The offset is measured at 0.6, 0.3, 0.15 and 0.02 V common mode in
       fixed-seed mismatch samples before layout.
     - Covered: comparator_offset_shift, 8 samples at tt, limit 0.5 LSB. The
       case held for the first comparator cut (up to 8.8 LSB in a design run
       outside CI), and the
       comparator was redesigned (see the design failures). The model takes
       the offset against common mode without mismatch at each corner.

Review of the first circuit
---------------------------

The first whole circuit was reviewed after it landed, by reading its netlists
and decks and by runs outside the project. R13 to R18 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R13
     - The first held sample after power-up was 49 mV (about 21 LSB) off at
       slow_cold, because the boost capacitor holds VDDA minus a threshold
       until SAMPLE has fallen once. The benches skipped that code.
     - high
     - The first conversion after every reset primes the switches and gives
       no code (see R19 to R26 for the review of this change).
     - Covered: function_first_code at every corner, on the first code after
       power-up and after a reset released mid-run. The case held: on a copy
       of the logic without the priming conversion the row read 42 LSB at
       slow_cold (design run outside CI). The directed RTL test
       checks that each of its three priming conversions raises no DVALID
       and leaves DOUT and DMODE unchanged.
   * - R14
     - Device stress was printed but gated nothing. abs(Vgd) of 1.949 V at
       fast_hot stood 1 mV inside the 1.95 V rule.
     - medium
     - The sampler bench's post step reads every device and its nets from
       the switch's netlist and prints the largest abs(Vgs), abs(Vgd) and
       abs(Vds) as stress_v.
     - Covered: sampler_stress at every corner, from power-up through the
       first SAMPLE cycles, 68 samples and one conversion.
   * - R15
     - Only the comparator had been run at the crossings of the corners.
     - medium
     - ``make crossings`` runs the comparator, sampler, driver and function
       benches at four crossings.
     - Run once outside CI; the results are in the crossings record.
   * - R16
     - The comparator's noise, a third of the SNDR budget, had no bench.
     - medium
     - The comparator_noise bench estimates each pair's input-referred noise
       from .noise and the pair's integration window.
     - Covered: comparator_noise_10b (600 uV) and comparator_noise_8b
       (1200 uV) at every corner, and comparator_noise_checks.
   * - R17
     - The offset sigma of either pair had never been measured, and the
       8-bit pair was sized from a scratch run.
     - medium
     - ``make offset-sigma`` runs 200 fixed-seed mismatch samples of each
       pair at typical.
     - Run once outside CI; the result is in the crossings record.
   * - R18
     - Full scale is 2.34 to 2.36 V peak-to-peak differential (1.6% to 2.7%
       gain) because of the top-plate parasitic, and nothing stated it.
     - low
     - The model takes the attenuation (R1), and the datasheet states the
       measured full scale.
     - Covered: the model bench prints each array's attenuation at every
       corner, model_agreement compares the model's codes with the
       transistors', and the datasheet gives the full scale at each corner.

Review of the start-up change
-----------------------------

The fix for R13 changes the conversion timing, so it was reviewed before it
was built, in two rounds, by a reviewer who had only the specification and the
changed plan. The first round rejected a one-cycle SAMPLE pulse after the reset
release. The second round reviewed the priming conversion that was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R19
     - A SAMPLE pulse decoded from the two reset synchroniser flops goes
       runt or metastable when the release lands near a clock edge, and
       glitches high on reset assertion if the second flop clears first,
       closing the switches onto plates near 0 V.
     - medium
     - Rejected. The priming conversion keeps SAMPLE as the sequencer's
       output alone.
     - The directed RTL test checks SAMPLE at every edge after each release.
   * - R20
     - A 50 ns high and 50 ns low pulse is shorter than any phase the switch
       is designed for, and nothing budgets the recharge in 50 ns.
     - medium
     - Rejected. The priming conversion has the normal track and hold.
     - function_first_code.
   * - R21
     - A first code at mid-scale hides the start-up error, which is equal on
       both switches and cancels in the differential sample. A design without
       priming would pass.
     - high
     - The first code after power-up is taken at +1.0 V and the first after
       the mid-run reset at -1.0 V, the end levels of the 10-bit fit, so
       each is compared with a regular code at the same level.
     - Covered: function_first_code at every corner.
   * - R22
     - The shortest recharge is an 8-bit priming conversion (425 ns hold)
       followed by a 10-bit conversion, and nothing shows it.
     - medium
     - The mid-run reset of the function bench cuts an 8-bit conversion and
       MODE8 falls during the 8-bit priming conversion, so the first code
       after it is exactly that case.
     - Covered: function_first_code at every corner.
   * - R23
     - On the first pump edge after power-up the charger sees its pumped
       gate over a boost capacitor still at VDDA minus a threshold, which can
       exceed 1.95 V.
     - medium
     - The stress record of the sampler bench starts at 0 V supplies and
       takes in the first SAMPLE cycles after power-up.
     - Covered: sampler_stress at every corner.
   * - R24
     - A sampler bench whose first held sample is unprimed shows a 57 dB
       spur.
     - low
     - The bench's SAMPLE runs two cycles before the first of its 64 held
       samples, as the priming conversion does.
     - Covered: sampler_sfdr.
   * - R25
     - A release during the supply ramp, a release near a clock edge (first
       conversion at the fourth edge) and a reset pulse shorter than the
       flops' minimum width were not stated.
     - low
     - The ports table asks for RST_N low for at least one CLK cycle and
       until both supplies are in range, and gives the first conversion's
       start as the third or fourth rising edge.
     - The benches release RST_N at 410 ns, after the 200 ns supply ramp.
   * - R26
     - The power bench could average over the priming conversion.
     - low
     - Its windows start at 1550 ns, after the priming conversion.
     - The power bench as it stands.

Review of the model and flow, and of the plan's step 4
-------------------------------------------------------

The landed model, flow and datasheet were reviewed after they landed: the
sign-off run again on a clean clone, the netlists, model and RTL read, the
model's spectra refitted, and further whole-ADC cases run outside the project.
R27 to R30 are its findings. The plan's step 4 (the arrays and drivers drawn,
the comparator's margin) was then reviewed before it was built by one reviewer
with the specification, the plan, the locks and the measured figures; R31 to
R33 are its findings for this step.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R27
     - The comparator took 5.92 ns of its 6 ns at slow_cold and 0.6 V
       common mode on the extracted core, and 6.08 ns at 0.2 mV overdrive.
       Any top-level wire or later layout change takes it over the limit.
     - high
     - The comparator is redesigned and redrawn for at most 4.2 ns at
       every corner and common mode, within 0.8 and 0.4 pJ per decision,
       with no more input capacitance than before.
     - Open: comparator_delay_margin (4.2 ns) in the core's configuration
       reads 4.41 ns at slow_cold after four recorded attempts and stands in
       signoff/pending. Covered: comparator_delay (6 ns) and the four
       comparator_cin rows at every corner, comparator_offset_shift under
       mismatch.
   * - R28
     - model_agreement was met at its 1 LSB limit at every corner, one level
       one code apart, and whole codes could not show how close the model
       was. The model lacked the input's feedthrough into the held sample
       while the benches move the pins during the hold.
     - medium
     - The model carries the feedthrough (held_feed, measured with a 1 V
       pin step during the hold in the array deck at the corner) and steps
       its pins where the static bench does. The agreement bench compares
       the two estimates of the held input, each the code plus the
       top-plate residue after the last decision.
     - Covered: model_agreement_estimate, at most 0.5 LSB at every corner.
       The model's tests check the feedthrough against a hand-computed
       conversion.
   * - R29
     - The model's unit mismatch of 0.285% had no source.
     - low
     - The model's user guide derives it from the kit's MIM model card.
     - The model's user guide, parameter file section.
   * - R30
     - CI took 28.5 minutes and 191 CPU-minutes on a clean clone, at its
       30-minute aim, before this step added configurations.
     - medium
     - Every addition is costed from a design run before it lands, and the
       leaf configurations start with the core's, before the flow ends.
     - Covered: a clean-clone CI run of the final design took 29.5
       minutes on an otherwise idle machine; the README gives its wall and
       CPU time.
   * - R31
     - An array drawn up to a 3% top-plate parasitic of its own, on top of
       the core's load, would take the full scale below the +95% static
       level at fast_hot.
     - high
     - The array's own top-plate parasitic is held at 1%, and the full
       scale at 2.315 V or more: the static level, three offset-sigma
       budgets and one LSB each way.
     - Covered: cdac_top_parasitic on the extracted array at every corner,
       and static_full_scale on the whole ADC at every corner.
   * - R32
     - Per-bit weight errors add up between codes: nine bits each within
       0.25 unit can sum to 2.25 LSB, and a model that takes only the
       attenuation would miss them.
     - medium
     - The sum of the nine bits' weight-error magnitudes is held at 0.3
       unit, and the model takes each bit's extracted weight, measured by
       the model bench itself.
     - Covered: cdac_weight_error at every corner. The model and agreement
       benches print the weights that they use.
   * - R33
     - A unit moved between two large bits hides inside LVS's 1% size
       tolerance, so an array fault planted there would pass.
     - low
     - The planted array fault wires one unit of bit 3 to bit 2.
     - Covered: the planted fault of the array's configuration fails LVS.
