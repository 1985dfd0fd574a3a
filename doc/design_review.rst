Design review
=============

The plan was reviewed before any circuit was drawn, by reading the kit's model
files and by hand calculation. A second reading of the plan later added case 9, and a
reading of the landed first cut added cases 10 and 11, and building the control logic
added case 12.
A review of the drawn strings, the model and the logic added cases 13 to 15, and a review of
the strings for integration added cases 16 to 18. A review of the four-channel array plan
added cases 19 to 23, building the array added cases 24 and 25, and building its serial
logic and model scan added cases 26 and 27.
Each fault below was found with a concrete failing case. The last column names the
bench or row that now covers it, or the pending key where that part comes later.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 16 kOhm sub-string loaded the tap followers (Ro 6 to 8 kOhm), which moved both
       ends by about 2 mV and gave +2.6 to +3.7 LSB of DNL at every major step.
     - Serious
     - 8 x 25 kOhm sub-string with 20 uA per follower input device, so Rsub is over
       100 Ro. The remaining 7/4 of the end shift is in the DNL budget.
     - Rows ``dnl`` and ``dnl_mismatch`` on ``dac_scan``, with every analog block
       extracted.
   * - 2
     - A pfet_01v8 pair needs 1.15 V of VSG at the slow corner, so at tap 32 the
       follower's common source would need 1.76 V from a 1.62 V supply.
     - Serious
     - pfet_01v8_lvt input pairs in both followers and the preamp.
     - Project row ``tail_headroom`` (``dac_scan.headroom_mv`` at least 100 mV at code
       255, every corner) and every slow-corner row.
   * - 3
     - The preamp's first-stage node rested near vth + VSG and took 6 to 12 ns to slew
       to the second stage's trip point at code 230, slow corner.
     - Serious
     - A 12 kOhm clamp from the first-stage node to the mirror diode, and a second stage
       scaled from the mirror so that the node rests on the diode level.
     - Row ``delay`` at codes 25 and 230, every corner, from the baseline as well as from
       20 mV under the threshold.
   * - 4
     - res_high_po mismatch was budgeted at 0.05 mV where a minimum-width 2 kOhm segment
       gives 0.87 mV at tap 16.
     - Moderate
     - Main segments 2.85 um wide, sub segments 1.41 um wide, and the mismatch DNL taken
       at 3.1 sigma.
     - Rows ``dnl_mismatch`` and ``offset_sigma`` (30 fixed-seed samples).
   * - 5
     - The preamp pair's Cgs coupled the moving common source into vth (high source
       resistance), which cut a 20 mV overdrive to about 7 mV for a few ns.
     - Moderate
     - 2 pF of MIM from vth to vrefl and a vth source resistance of at most 50 kOhm.
     - ``delay`` prints ``vth_kick_mv``; see also case 9.
   * - 6
     - The settle bench ended every step on sub nodes 0 and 1 and missed node 4, which has
       the highest source resistance.
     - Moderate
     - Steps 4 to 252 and 252 to 4 (node 4) besides 127 to 128 and back.
     - Row ``settle``.
   * - 7
     - Codes 32, 128 and 224 all have an even main code and S = 0, so the model
       comparison never exercises the odd follower or the sub-string.
     - Moderate
     - The model bench also compares codes 124 and 132, held to 1 mV in a project row.
     - Project row ``model_odd_codes`` (``model.threshold_error_odd_mv``), every corner.
   * - 8
     - A reset to code 255 does not silence the channel, because any hit above 32 fC
       fires before the first load.
     - Moderate
     - An ``en`` input that holds ``tot`` low, reset low in the code register.
     - The ``tot`` bench's last pulse (100 fC with en low) in ``correct_fraction``, and
       the reset test of ``madstep_ctrl`` (row ``logic_reset``), which also checks code 255
       and en low after reset.
   * - 9
     - At code 231 a pulse from the baseline lifts the preamp's common source by about
       200 mV before the crossing, which couples into vth through 22 kOhm and 2.7 pF and
       delays or loses a 20 mV overdrive. At code 232 the lift decays at once, so the
       pulse threshold can fall where it should rise by 1 mV. No static bench sees it.
     - Serious
     - The preamp pair's wells were moved from the common source to vdd, so the well
       capacitance no longer moves with it, and the pair uses L = 0.35 um, which cuts its
       channel charge. The delay bench starts from the baseline, and a pulse bench
       measures the threshold that a rising shaper pulse meets.
     - Project rows ``pulse_step`` (``pulse.pulse_step_232_mv`` within 1 +- 0.5 mV) and
       ``pulse_delay`` (at most 6 ns at codes 231, 232 and 252), every corner.
   * - 10
     - dac_scan gives a zero error of +3.4 mV and an LSB of 0.983 mV at tt, so code 25
       sits at 27.9 mV (28.5 mV at slow) while the ToT rows are stated at a 25 mV
       threshold. The cause is the tap followers' DC loop gain of about 60 (see
       ``doc/failures.md``).
     - Moderate
     - The tot bench finds, by operating points, the code whose threshold is nearest
       25 mV and runs the pulse train there. Raising the follower gain is margin work,
       because a longer mirror costs 10 degrees of phase margin.
     - ``tot`` prints ``tot_code`` and ``code_threshold_mv`` and fails if the chosen code
       is more than 1 mV from 25 mV. ``dac_scan`` prints ``zero_error_mv`` and ``lsb_mv``.
   * - 11
     - ``pulse_step`` is met with 0.045 mV to spare at fast on the schematic, and drawing
       the sub-string and hold capacitor changes the capacitance of vth.
     - Moderate
     - No circuit change. The vth wire in the drawn sub-string is short. It crossed the enb
       gate lines on metal 2 until case 18 moved it. With the strings extracted,
       ``pulse_step`` was 0.580 mV at fast, and 0.678 mV with the replica-biased preamp.
       With every analog block extracted it is 0.535 mV at fast.
     - Rows ``pulse_step`` and ``pulse_delay`` with every analog block extracted, every
       corner.
   * - 12
     - ``madstep_ctrl`` resets asynchronously. A reset released at any time can fall
       inside the registers' removal window and leave some bits at 255 and others at the
       loaded code. Before repair the flow found a removal miss of 0.176 ns at the fast
       corner.
     - Moderate
     - ``rst_n`` must be released synchronously to ``clk`` (the datasheet's port table says
       so), and the SDC times it with recovery and removal checks like any other input.
       The flow's hold repair added a buffer on ``rst_n``.
     - Row ``flow_hold``, which takes the worst hold and removal slack at the slow and
       fast corners (0.139 ns hold and 0.320 ns removal after routing).
   * - 13
     - The model comparison could not see the sub-string orientation. Codes 32, 128 and
       224 sit on node 0 of an even main code, and codes 124 and 132 both use sub code 4,
       which is node 4 in either orientation. A model with ``node = sub_code;`` gave
       threshold errors of 0.0794 and 0.0816 mV at tt, the same as the correct model,
       while its 256-code scan was 7.8 mV off at code 104.
     - Serious
     - The model bench also compares codes 122 and 137 (odd main code, nodes 6 and 7) and
       130 (even main code, node 2). The planted fault
       ``tests/faults/model_orientation.patch`` drops the flip from the Verilog-A and
       recompiles the model; it gave 5.87 mV at code 137 at tt.
     - Project row ``model_odd_codes`` (codes 122, 124, 130, 132 and 137, every corner)
       and that fault.
   * - 14
     - Supply and substrate reached the threshold. An AC run of the channel at the trip
       point of code 128 gave 7.2 mV of input-referred threshold ripple for 10 mV on vdd
       at 10 MHz and 3.5 mV for 10 mV on vss, and vth moved by 0.79 of the vdd ripple.
       The follower pair's wells sat on vdd, so each device's gate-to-well capacitance
       coupled vdd into a tap bus of up to 16 kOhm, and the follower load capacitors
       returned to vss. The drawn strings have no guard ring, and 4.1 % of a substrate
       signal reached vth at 10 MHz.
     - Serious
     - The follower pair's well is held at vdd through 500 kOhm and tied to the common
       source by 2 pF, and the load capacitors and a new 2 pF on each tap bus return to
       ``ref``, which the DAC ties to vrefl. The supply bench gives 0.707, 0.668 and
       0.756 mV at tt, slow and fast (``signoff sim signoff/madstep.toml supply``,
       schematic with the strings extracted). With the followers drawn, their pair's
       n-well adds 375 fF to the substrate, and the bus filter and load went to 4 and
       6 pF (``doc/failures.md``), which gives 0.826, 0.769 and 0.922 mV with every analog
       block extracted. The substrate path is case 16.
     - Project row ``supply_ripple`` (at most 1 mV, every corner), with every analog
       block extracted.
   * - 15
     - Smaller points. The ``tap_linearity`` text said that a tap error reaches the DNL
       whole, where leap-frog decoding divides it by eight. The datasheet said that the
       RTL and the decoders are checked against one table, while there are two. The SDC
       loaded ``code[*]`` and ``en`` with 10 fF, while ``code3`` sees about 45 fF in the
       sub decoder. ``benches/model_strings.sp`` echoed levels to about 1 uV, so a
       recorded tap error was one echo step.
     - Minor
     - Both texts were corrected, the SDC loads were taken from the decoder cells'
       inputs, and the bench echoes each tap's deviation from its ideal level.
     - Row ``flow_setup`` with the new loads (5.709 ns), and the model bench.
   * - 16
     - Both strings sat on bare substrate with no guard ring. Their only substrate tie was
       the li tap strip of the switch row, about 3.25 kOhm end to end and reached by one
       contact at each end. An AC run of the extracted cells with the substrate driven on
       its own put 4.1 % of it on vth at 10 MHz (sub-string, node 4) and 6.5 % on
       bus_even.
     - Serious
     - Each string is enclosed in a p-tap guard ring with a contact every 0.51 um, and both
       tap strips of the switch row are strapped on metal 1 at every contact and joined to
       the ring at both ends. The ring's bottom side lies under the vss rail. Magic's
       extraction joins the substrate to vss, so the substrate AC run was not repeated on
       the new cells, and no bench drives the substrate apart from vss.
     - ``drc`` and ``lvs`` of both string configurations, which draw and extract the ring
       and the straps.
   * - 17
     - The strings had no LEF, their ports were labels in mid-cell, vdd and vss were small
       boxes on one dummy, and nothing covered the MIM top plate (vth). A 1.6 um metal 5
       wire crossing the 21.8 um plate couples about 6 fF into vth, and one 1.8 V edge on
       it moves the threshold by about 5 mV.
     - Serious
     - Every port is a pin shape at the cell edge. The gate lines leave at the bottom edge
       on metal 2, the buses, vth and the references at the sides on metal 3, and the
       string ends at the top. vdd and vss are metal 1 rails across each cell. A metal 5
       shield on vrefl covers both plates of the hold capacitor, which raised the
       extracted vth-to-vrefl wiring from 90 to 162 fF. ``make layout`` writes a LEF of
       each cell with Magic, with every shape other than the pins as obstruction.
     - ``lef`` of both string configurations, which list the LEF.
   * - 18
     - The enb lines on metal 2 ran under vth and the buses, with 2.93 fF from the enb
       lines to vth.
     - Moderate
     - vth and both buses run on metal 3 above the switch row, where no gate line goes, and
       both gate lines leave at the bottom edge on metal 2. The extracted enb-to-vth
       capacitance is now 3.56 fF. It is each switch's own gate-to-drain coupling at the
       device and along its drain line, no longer a crossing, and only the switches that
       change state put charge on vth.
     - Rows ``pulse_step`` and ``settle`` with every analog block extracted.
   * - 19
     - A trim predicted from the nominal LSB misses. Within a main segment every step is
       1 LSB plus or minus (b-a)/8 of the follower offsets. With a = -0.5 mV, b = +1.1 mV
       and a preamp offset of +1.8 mV, code 22 trips at 27.49 mV, and the predicted trim
       of -3 gives 23.94 mV (1.06 mV off) where -2 gives 0.13 mV. About 1.8 % of channels
       miss 1 mV this way.
     - Serious
     - The search measures again at the predicted code and steps one code at a time toward
       the target until the error changes sign, keeping the nearer code (at most 0.78 mV
       off). In sample 1 of the landed run a predicted trim of -3 left channel 0 at
       +1.00 mV, and two more steps brought it to +0.31 mV.
     - Project row ``equalise`` (at most 1.0 mV over 10 fixed-seed samples of four
       channels, ``signoff/madstep_array.toml``).
   * - 20
     - A threshold scan of the model with a 20 fC test charge puts the 50 % point near code
       159, where the odd follower's share of vth is 0.125 against 0.75 at code 22, so trims
       found there leave 0.83 mV of residual sigma at 25 mV.
     - Serious
     - A test charge of about 3.1 fC, so the scan runs at the working threshold, and the
       datasheet states that a trim holds at the global code where it was found. The
       transistor bench ``equalise`` finds its trims at global code 22.
     - The system bench ``array_scan`` (``signoff/madstep_array.toml``), which scans the
       four channel models at 16 codes around each channel's DC trip point with a
       3.125 fC charge, and the 1000 drawn arrays of ``make model-arrays``. The transistor
       side is row ``equalise``.
   * - 21
     - With all four channels hit, each channel's own preamp kicks its own vth (by up to
       1.7 mV in the plan, 1.2 to 2.5 mV in the landed bench), against a 0.5 mV crosstalk
       limit.
     - Serious
     - The vth limit applies to channels that are not hit. When all four are hit, each
       channel's leading edge and ToT are held within 0.2 ns and 1 ns of its own lone
       hit.
     - Project rows ``crosstalk_idle_pulses``, ``crosstalk_idle_vth``, ``crosstalk_edge``
       and ``crosstalk_tot``, every corner.
   * - 22
     - Four output edges at once through 0.5 Ohm and 2 nH on each rail, with only the
       wells on chip, bounce each rail by about 43 mV. The landed bench without
       decoupling gave 42.3 mV at tt and 58.2 mV at fast, ringing at 966 MHz, and moved
       the idle channels' vth by 1.09 and 1.41 mV.
     - Serious
     - ``madstep_decap``, 79 pF of thin-oxide nfets at L 4 between vdd and vss, which
       leaves 4.83 mV of bounce and 0.306 mV of idle vth movement at tt (5.71 mV and
       0.396 mV at fast) in the landed array run.
     - The ``crosstalk`` bench with its package model, every corner, and the ``decap``
       row of ``signoff/madstep_decap.toml``. The ripple row at the package resonance
       (near 280 MHz) is pending (``supply_ripple_resonance``).
   * - 23
     - CI would pass its 30-minute aim. A scan of 30 codes with 100 injections 1 us apart
       takes about 20 minutes of one core, and the crosstalk bench about 10 minutes a
       corner. Building the array added that a DC sweep of the extracted array takes 45 to
       60 Newton iterations a point near a trip point, so an equalise sample on sweeps
       took 7 to 13 minutes.
     - Serious
     - One 1.5 us crosstalk window a corner, a bisection on operating points with KLU for
       the trip points (about 2 minutes a sample), and a CPU budget per bench. The model
       scan of 16 codes 0.4 us apart comes with the control logic.
     - The CI time of the landing: ``.ci/run`` on a clean clone took 22.3 minutes on 8
       cores (136 CPU minutes), of which the array's configuration took about 6. The
       model scan of ``array_scan`` takes about 3.6 CPU minutes a sample, and the CI run
       of its landing took 36.2 minutes on 8 cores (179 CPU minutes), over the 30-minute
       aim, with a memory peak of 16.6 GB.
   * - 24
     - The bias distribution's plain mirrors gave copy errors of -2.1 % at slow and
       +1.1 % at fast, against 2 % at every corner, since each copy's drain sits at a
       channel's diode voltage while the distribution's own diodes move with the supply.
     - Moderate
     - Cascoded, self-biased mirrors with lvt PMOS. The ibias pin of the array then sits
       near 1.0 V, which the datasheet gives.
     - Row ``copy_error`` of ``signoff/madstep_biasdist.toml``, every corner.
   * - 25
     - A long channel in the decoupling was expected to damp the package ring. With the
       kit's NQS charge model switched on for the decap, L 10 gave 7.02 mV of bounce with
       all four channels hit and L 20 gave 14.3 mV and 0.521 mV of idle vth movement at
       tt, against 5.15 mV and 0.281 mV at L 4, because every output edge draws its charge
       through the channel resistance. The kit's quasi-static model shows no channel
       resistance, so the signoff runs alone could not see it.
     - Moderate
     - L 4 (0.48 Ohm across the five devices), where the quasi-static model stands for the
       device within a few percent.
     - The ``crosstalk`` rows on the quasi-static model, and the scratch runs with the NQS
       model recorded in the README and ``doc/failures.md``.
   * - 26
     - The array's serial logic dropped the first write after reset in its Icarus run,
       because the frame's edge counter was cleared only on a rising csn edge and csn had
       been high since power-up. A clear on that edge would also race the commit of the
       frame that the edge ends.
     - Moderate
     - The counter is cleared while csn is high or rst_n is low, and the commit samples a
       flag that only the sixteenth rising sclk edge sets.
     - Rows ``logic_bench`` and ``logic_reset`` (reset before any frame with csn high,
       reset within a frame, reset after use), and the planted fault
       ``tests/faults/trim_sign.patch``.
   * - 27
     - The model bench's transistor search lost a channel that trips 6 mV below its vth
       (sample 13 of ``make model-samples``), since a measure that found no rise returned
       a value of about 1e11, which the deck took as a trip point.
     - Moderate
     - A coarse result counts only inside its own sweep, and the wider sweep follows
       otherwise.
     - The ``model`` bench at every corner, and ``make model-samples`` outside CI.
   * - 28
     - The documents presented ``pulse_step`` as the smallest firing pulse, DC-trip trims as
       scan trims, and the 2 us wait as holding from power-up.
     - Minor
     - Those rows and sentences state their conditions.
     - Wording alone; no bench.

Moderate points of the array review carried into the design: the array's 4.0 mW
includes the bias distribution (row ``array_power``), and the equalise bench runs its
whole search inside one signoff run, since plain ngspice draws new mismatch values on
every reset. A frame carries a read/write bit and a frame of any length but 16 is
dropped (the logic testbench sends frames of 0 to 15 and 17 to 64 edges of both kinds,
row ``logic_bench``). The software waits 2 us after a write before it injects, which the
system bench ``array_scan`` does after every write. The model's four channels are other
device instances than the transistor array's, so the README compares their spreads only
as distributions.
