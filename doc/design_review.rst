crest-stack design review
=========================

The findings below come from two reviews of the plan, made by reading the plan and the specification with no simulation. Each finding that held for the plan is kept with its failing case, its severity, the fix that is built or the reason for none, and the test or run that covers it. A finding marked *pending* waits for a part that is not built yet, and that part stands on the pending list (``signoff/pending``).

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - At code 0 the 32-unit bit faces the other 31 units. A unit sigma that leaves the 31/32 carry at more than 1 LSB makes the trim non-monotonic on some samples, and one sample in 60 misses 1.0 mV after trim.
     - breaks the trimmed-offset rows
     - Every unit is its own instance of W = 1 um, L = 20 um (sigma(dI/I) about 1.6 %). The model will use each bit's measured current.
     - trim rows on 20 samples a corner (covered); the carry DNL print of ``benches/blocks/dac.sp`` (covered); model_agreement row (covered)
   * - DR-2
     - Stopping the search at the last code that kept its sign leaves up to 1 LSB, which with supply drift passes 1.0 mV.
     - breaks offset_trimmed_supply
     - After six signed decisions ``crest/trim.py`` reads the neighbouring code across the last sign change and keeps the smaller error.
     - ``tests/test_trim.py``, injected offsets at several LSB positions and both signs (covered)
   * - DR-3
     - A DAC cascode on the tail's gate line leaves the switch node at 0.15 to 0.55 V, so the cascode sees F minus that, up to 2.5 V at fast.
     - breaks stress_enabled
     - The DAC has its own tap vcd (switch node near 0.5 V) and a second cascode a side on vcn2, so a switch node pulled to 0 V at an enable edge leaves at most about 1.3 V on the lower cascode.
     - stress_on at codes -32 and +31 and stress_off enable edges, every corner at 3.6 V (covered)
   * - DR-4
     - A diode stack from vdd cannot feed the tracking-cascode gates over the whole input and supply range.
     - breaks stress_enabled or gain
     - Each tracking cascode has its gate on its own pair transistor's gate. 15 times the pair's W/L keeps VDS1 at 0.11 V or more.
     - gain rows at every corner and stress_on at 1.0 and 2.3 V (covered); VDS1 print of ``benches/blocks/stage1.sp`` at ss -40 C and ff 125 C (covered)
   * - DR-5
     - With D following the pair, a fixed fold node leaves about 0.2 V of window.
     - eats the stress margin
     - F = V0 - VGS3 from a replica of the tracking cascode, so F - D = V0 - in.
     - stress_on at 1.0 and 2.3 V (covered); window table of ``benches/blocks/stage1.sp`` (covered)
   * - DR-6
     - At in = 1.0 V, ss, -40 C the pair source sits near 0.3 V, so the tail sink and its cascode share very little.
     - eats gain and function margin
     - vct from a diode replica holds the sink at 0.11 to 0.15 V. This is just under the 0.15 V window of the plan, and the gain and function rows at slow are met with it.
     - gain and function rows at the slow corner (covered)
   * - DR-7
     - gm1 of 200 uS or more with a small Cc puts the UGF outside its range and the output pole too close.
     - eats phase margin
     - Cc = 8.3 pF of MIM with a nulling resistor, UGF 4.7 to 6.9 MHz.
     - loop and step rows at every corner (covered)
   * - DR-8
     - A park resistor of 100 kOhm or less loads the midrail beyond its budget.
     - pulls vmid off vdd/2
     - The park resistor is 200 kOhm, because out must follow vmid through the supply ramp (see the design notes). The midrail sources through its follower and sinks through a 200 kOhm resistor, and vmid stays within -43 to +67 mV of vdd/2 with 5 uA injected.
     - stress_off, ramp and supply rows (covered)
   * - DR-9
     - A signed or single-input trimmed-offset figure reads easier than the specification.
     - rows easier than the specification
     - The trim bench prints the largest abs(out - in) over 1.0, 1.65 and 2.3 V and the supply (and temperature) grid.
     - ``tests/test_trim.py``, negative and positive worst readings in both orders (covered)
   * - DR-10
     - A fast o1 clamp at the disable edge kicks out down through Cc, and the stage-2 PMOS cascode then sees more than 1.95 V at slow.
     - breaks stress_disabled
     - The clamp is slow, X bleeds to vmid once the load stops, and vcp3 relaxes to vcn2 while disabled.
     - stress_off, both enable edges with out at 1.0 and 2.3 V, every corner at 3.6 V (covered)
   * - DR-11
     - With vlogic absent every logic output is 0 V, and a floating en leaves ena half on.
     - stress unchecked in a reachable state
     - The disable inverters run on vmid, pull up on a low ena or a low vlogic, and stop the bias. en and trim[5:0] have weak pull-downs.
     - stress_off with vlogic falling to 0 V and returning and with en floating (covered); ``tests/test_trim_ctrl.py`` floating-pin and lost-rail cases (covered)
   * - DR-12
     - The whole verification may exceed the CI time on a 2-core machine.
     - CI may time out
     - The trim search reads DC operating points in one ngspice process a sample.
     - the CI times recorded in the README (run). The clean-clone run of commit 1bf07dd, with the four analog blocks drawn, took 1,884 s on 8 cores with 13,320 s of user plus system time, 6,600 to 8,500 s on 2 cores at the same cost a run, and 7,807 s on 2 cores were measured on commit 0145875, so this finding stays open on the pending list (ci_time) until a 2-core run is made

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The start-up row compares out with its own final value, which is vmid if the bias never restarts after an enable edge, so a buffer that cannot be re-enabled would pass.
     - a dead buffer passes startup
     - The startup bench counts a run as failed (ready time set to the run length) unless out ends within 5 mV of in. It runs the supply ramp and an enable edge from the settled disabled operating point, each at in = 1.0 and 2.3 V. The start-up circuit senses vbn, which is held at 0 V while disabled, and not a relaxed tap.
     - startup row at every corner (covered)
   * - R2-2
     - Nothing in the plan holds V0 and X inside their absolute windows over supply, process and temperature.
     - stress or headroom at crossed corners
     - V0 = 0.6 vdd + 0.4 vlogic from a divider, and X = V0 through a replica. This holds at the three corners. At the crossings the block bench still misses: at ss, 125 C, 3.0 V the tracking cascodes keep only 0.13 V (F - D at in = 2.3 V), and at ff, -40 C, 3.6 V X is 2.91 V and F - D reaches 1.85 V at in = 1.0 V, both still under 1.95 V.
     - stress_on and the ramp at every corner (covered); window table of ``benches/blocks/stage1.sp`` at ss 125 C and ff -40 C, and ``make crossings`` (run; its window misses are the saturation margins, which stay on the pending list)
   * - R2-3
     - 50 us of disabled state ends before nodes that only leakage sets have settled, so the measured disabled stress is not the settled one.
     - stress_disabled reads low
     - stress_off also runs 100 us transients from the disabled operating point at in = 1.0 and 2.3 V and prints the drift of the pair source over them. Bleeds on the fold nodes, the cascode midpoints y and X, and always-on keep-alives on the taps give every such node a DC path.
     - stress_off at every corner (covered)

Findings of the review of the first circuit
-------------------------------------------

These findings come from runs of the first circuit (schematic) at the three corners and at the crossings. Each fix below is in the cells now, and the figures of the covering runs are in ``doc/design_notes.md``, ``doc/corners.md`` and the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-13
     - The stage-2 NMOS cascode kept 23 mV of VDS - VDSAT at out 1.0 V, fast, because its gate shared vcn2 with the DAC cascodes.
     - high
     - The cascode has its own tap vcn3, 0.12 to 0.2 V under vcn2, fed from vcn2. Its worst margin over the corners and crossings is 209 mV.
     - gain row at every corner; ``make margins`` (run)
   * - DR-14
     - The fold second cascodes (gate on vss) ran in triode at fast.
     - high
     - Their gates sit on a new tap vcp2 (2.5 uA into 120 kOhm, 0.34 to 0.49 V). Worst margin 163 mV.
     - ``make margins`` (run); trimmed offset rows
   * - DR-15
     - The stage-1 NMOS stack kept under 100 mV of VDS - VDSAT (pair, tail sink, mirror).
     - medium
     - The tail bias was raised and the mirror resized. The pair stays under 100 mV (7 mV at tt, -22 mV at ss, 125 C, 3.0 V, in 2.3 V), because VDS1 = VGS1 - VGS3 with one threshold for both devices, and wider tracking cascodes break the stress rows. The tail sink (83 mV) and mirror (87 mV) miss by little at the cold crossing.
     - ``make margins`` (run); still open on the pending list
   * - DR-16
     - vmid moved 234 mV between states, and through the park resistor and fold bleeds a positive loop formed around stage 1 (negative DC loop gain at ss, -40 C), which the gain bench passed.
     - high
     - Push-pull midrail: vmid moves at most 22.8 mV over -10 to +10 uA at every corner and crossing. The gain bench prints ``failed`` on a negative DC loop gain.
     - gain row; midrail block bench (``make blocks``); stress_off and ramp rows
   * - DR-17
     - The output cascode saw X - out = 1.958 V at ss, 3.6 V, -40 C, vlogic 1.89 V, because the 0.42 um replica of vcp3 did not track the cascode over temperature.
     - high
     - vcp3 comes from a 2 um replica at the cascode's L, and V0's divider is six times stiffer. X - out is 1.83 V at worst.
     - stress_enabled_cold and stress_ramp_cold (locked rows)
   * - DR-18
     - The stress benches under-sampled the edges: the logic overshot vlogic by 77 to 84 mV, and dis2 and the kick node undershot vss.
     - high
     - Every input, enable, code and logic-rail edge is run again at 10 ps steps from the operating point before it, and the 2 us after each enable edge at 500 ps. The logic cells' inputs are filtered (100 kOhm and a MIM plate) and their outputs loaded. A rerun at half the step moved vmax by 0.3 mV.
     - stress_enabled, stress_disabled, their cold rows; the half-step rerun in the design notes
   * - DR-19
     - The DAC ratio was set by the narrow-width effect of one wide reference device.
     - medium
     - The reference diode is 144 unit instances. The LSB current is 136 to 138 nA over the corners, 0.476 mV at the output at tt.
     - DAC block bench; trimmed offset rows
   * - DR-20
     - The trimmed offset over temperature grows with the trim code.
     - medium
     - The noise sizing enlarged the pair, fold sources and mirror, and the drift against the code is recorded.
     - ``make mismatch`` and ``doc/mismatch.md`` (run)
   * - DR-21
     - ngspice draws mismatch in instance order, so separate block decks describe another part than the whole buffer.
     - high for the model row
     - The trim bench (crest/trim_bench.py) measures every block parameter in the sample's own ngspice session on the whole buffer's netlist, with the core extracted, the same session in which it trims the part: fold gains by test currents drawn out of fl and fr at every grid point, each bit's current from its switch devices, and each device's threshold shift and operating point.
     - model_agreement row of ``signoff/crest.toml`` (60 samples), and the planted V0 divider fault (``--release``)
   * - DR-22
     - The core has 18 isolated p-well pockets, about 3 mm of res_high_po and three MIMs.
     - medium
     - The pockets share one deep n-well and are split by n-well strips, and the resistors are straight segments joined in metal. No pocket is tied to vss.
     - crest_core DRC and LVS, and its layout fault

Findings of the review of the signed-off buffer
-----------------------------------------------

These findings come from reading the netlists, benches and model of the buffer with its core drawn, and from a clean-clone CI run; SEQ-1 comes from supply and logic-rail sequences that no bench makes. The figures of the covering runs are in ``doc/design_notes.md`` and the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-23
     - The model returned the sample's own measured code-0 error at the very points where it was compared, so a part trimmed to code 0 read 0.000 mV and only the trim term was ever tested. A wrong offset mechanism would still have agreed.
     - high
     - The model predicts out - in from each device's threshold shift and the first stage's equations, with every parameter read in the sample's own session (gm, gds, id, vth, vds, vdsat and delvto of each device, the fold gains at each point, the bit currents). The transistors' out is only the reference. The trim bench compares at the chosen code and at code 0.
     - model_agreement row, 20 samples at each corner (code0_mv and chosen_code_mv); ``tests/test_model.py``, a known shift on one device of each group and garbled readings of out; the V0 divider fault, now caught on parts at code 0 too
   * - DR-24
     - The noise model read about 30 % low: 8kT/3 undercounts the weakly inverted pair, and the kit's flicker is not 1/f.
     - medium
     - Each device's channel noise from the kit's own form (BSIM4 thermal noise model 1) with its gm, gmbs, gds, ID and VDSAT; flicker with the kit's slopes (EF), its level from .noise at 1 kHz.
     - ``make model-records``, model against .noise at 1, 10 and 100 kHz on 20 samples (``doc/model.md``)
   * - DR-25
     - Input noise at 10 kHz is 45.6 nV/rtHz at tt and 51.4 at fast (clean-clone CI run of commit 1bf07dd, four analog blocks extracted), against the 30 nV/rtHz stretch row.
     - medium (stretch row)
     - *pending*: source degeneration of the fold sources and the mirror, and a chopped input stage on the same stack for the fast corner, are not built.
     - noise stretch row; ``noise_stretch`` and ``chopped_input_stage`` on the pending list
   * - DR-26
     - The untrimmed bench read its offset from an operating point with no check that out follows in, so a parked or unsettled output could print a number.
     - medium
     - The bench fails when out sits more than 50 mV off in or when ``tf v(out) vin`` at the same point is more than 1 % off unity, and prints ``failed``.
     - offset_untrimmed row; a run with en held low, which prints ``failed`` (design notes, Trim and untrimmed benches)
   * - DR-27
     - Only crest_core is drawn. The other blocks hold eight more isolated pockets and the worst stress figures, and their wires are estimates.
     - high
     - crest_stage2, crest_bias and crest_midrail are drawn, each by its own gdstk script, with the Miller plates' bottom plate on out and the V0 divider and mid-rail strings as interleaved unit segments. Extraction showed three faults, mended in the layouts and the mid-rail schematic: the bias mirror drawn in narrow fingers, and ena coupled into dis and into dis2 (design notes, Drawn blocks).
     - every row of crest.toml with the four analog blocks extracted; crest_stage2.toml, crest_bias.toml and crest_midrail.toml, DRC, LVS and the block's row at tt, slow and fast (clean-clone CI run of commit 1bf07dd)
   * - DR-28
     - The model's largest differences and the output cascode's worst margin sit at the same point (125 C, 3.0 V, in 2.3 V), where the loop gain falls and a trim step moves out further than fold gains taken elsewhere predict.
     - medium
     - The fold gains are measured at every grid point, and the model follows the tracking cascode out of saturation there. X stays on V0.
     - model_agreement row at every corner; the alter checks at 125 C, 3.0 V, in 2.3 V (design notes, Error model)
   * - DR-29
     - The datasheet took the minimum as the worst entry of a two-sided row, so the untrimmed offset printed -1.536 mV while another sample read 2.503 mV.
     - medium
     - The worst entry of a two-sided row is the one with the least room to the nearer bar.
     - ``tests/test_datasheet.py``, a two-sided row with values on both sides in both orders
   * - DR-30
     - The disabled operating point at in 2.3 V did not converge by itself: four stress_off analyses at tt fell back to ngspice's transient operating point.
     - medium
     - The pair drain db rested on leakage alone, with xm1b and its tracking cascode both off. A 1 MOhm res_high_po ties db to da in crest_core, drawn in its layout.
     - stress_on, stress_off and ramp logs of crest and crest_schematic at every corner, with no transient operating point
   * - SEQ-1
     - vlogic absent or lagging in a 10 us ramp, a 1 us ramp, or vlogic removed while enabled overstresses devices.
     - medium
     - Conditions of use in the README and datasheet; circuit unchanged.
     - no bench (design notes, Mid-rail and edges)
