Design review
=============

This table keeps the faults found by reviewing the plan of the neuron, the
synapse and the primitive library before design work. Each row gives the
failing case with the numbers that make it fail, its severity, the fix or the
reason for none, and the test or sign-off row that covers it. Where that test
or row is not built yet, the last column gives its key in ``signoff/pending``.

The figures of rows R1 to R17 come from the review of the plan, which worked by
hand calculation and small decks on the kit's tt models. Rows R4, R4b, R13,
R15 and L3 also give the figure that the hand sizing printed for them, from
``make sizing`` (``python3 -m sanecells.sizing``); the other rows have not been
run again yet, and each row's covering test will. The figures of C1 are by
hand, and those of C2 name the study deck that printed them. The rows S1 to S5
are cases that the hand sizing found in the plan.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The second stage (NMOS pair into a PMOS mirror) cannot pull its output
       below about 1.42 V at tt. An inverter of equal widths trips at 1.37 V,
       so FIRE never rises. A wider inverter PMOS leaves 0.1 V of margin at
       3.6 V and draws 0.12 mA while FIRE is high.
     - serious
     - A PMOS common-source stage with a current-source load (100 nA, and
       300 nA since E1) follows the second stage and drives FIRE from rail
       to rail.
     - The comparator_sweep bench sweeps VMEM from VSS to 2.0 V with the
       whole neuron, and the project's rows comparator_fire_low and
       comparator_fire_high hold FIRE within 0.2 V of each rail from 50 mV
       on either side of VTH. In ``signoff run signoff/neuron.toml`` on the
       extracted layout at all seven corners, FIRE stays 12 uV above VSS
       (ff, 125 C) and 3.2 mV below AVDD (ss, 125 C) at worst.
       ``neuron:spec:quiescent_current``,
       ``neuron:spec:zero_input_spikes``.
   * - R2
     - A level shifter that inverts RESET keeps SPIKE low for the refractory
       time and high otherwise. The pulse bench would read about 10 us at
       100 nA.
     - serious
     - A 3.3 V inverter of RESET drives the DVDD inverter, so SPIKE is high
       while RESET is.
     - ``neuron:spec:spike_pulse_width``: 567 ns to 756 ns (tt, -40 C) on
       the extracted layout, in ``signoff run signoff/neuron.toml``.
       ``neuron:spec:zero_input_spikes`` also counts a SPIKE that rests high
       (R17).
   * - R3
     - A 0.67 pF membrane in 3 um units with a dummy ring takes 961 um2, and
       the neuron grows to 3063 to 3450 um2 against the 3000 um2 limit.
     - serious
     - The membrane and timing capacitors use large units on one bottom
       plate without a dummy ring. Their size includes the 0.15 um that the
       kit model adds to each side of a unit.
     - The floorplan printout of ``make neuron``
       (``doc/neuron_floorplan.txt``) gives 76.28 um x 93.50 um, 7132 um2,
       before any routing, and the drawn layout takes the same, the figure
       neuron.area_um2 of ``signoff run signoff/neuron.toml``, so
       ``neuron:spec:cell_area`` stays open (see Area of the layout below).
       The membrane as drawn in four 9 um units (mim_plate_wide) takes
       365.6 um2, the figure mim_plate_wide.area_um2 of
       ``signoff run signoff/primitives.toml``.
   * - R4
     - A 0.2 nA leak mirrored from 100 nA in one 1:500 step needs 840 um2 of
       reference gate. A reset switch of two 3 um fingers adds 0.6 nA of
       leakage at ff and 125 C.
     - serious
     - The leak is divided from the bias in two steps (100 nA to 5 nA, then
       5 nA to 0.2 nA). The reset switch has W/L of 2 or less, and the whole
       sink on VMEM stays under 0.5 nA at every corner.
     - ``make sizing`` prints the VMEM sink at every corner against 0.5 nA.
       The whole sink is highest at ff and 125 C, 0.490 nA, with the leak
       divider at 0.456 nA and the reset switch at 33 pA (S1 gives the
       divider). ``neuron:spec:rate_linearity`` at ff and 125 C.
   * - R5
     - From a discharged membrane the rate bench needs 3.8 ms of simulated
       time at tt and 5.3 ms at ff and 125 C, not 2 ms. The aggressor at
       100 MHz over the same periods needs 3.7 million time points.
     - serious
     - Each input current starts with VMEM near VTH by an initial condition,
       and the first full period is timed (1.3 ms in all). Every bench counts
       its time points on the extracted netlist before its CI form is fixed.
     - Time of each bench on 2 cores, on the schematic and on the extracted
       netlist, in the tables below, and the time of the whole CI run.
   * - R6
     - A short of the VTH-side preamplifier load moves the trip point by
       about 30 mV and leaves its sigma near 8.5 mV, so the offset row passes.
       A short on the VMEM side stops the firing, and a measure on the FIRE
       edge returns nothing. Under a layout fault only labelled nets can be
       probed.
     - serious
     - The fault shorts the VMEM-side load. Where no spike comes, the
       threshold bench prints the final VMEM less VTH, and VMEM is a labelled
       port. The VTH-side short is a second entry, expected as a listed miss.
     - VMEM is labelled on met2 in the layout, which
       ``test_drawn_layout_labels_every_pin_of_the_symbol`` checks. Fault
       entries preamp_load_short and preamp_load_short_vth_side, not
       written yet (``tests:neuron:fault_preamp_load_short``,
       ``tests:neuron:fault_preamp_load_short_vth_side``).
   * - R7
     - A membrane mirror 1.5 times too wide is a gain error, which the
       best-fit line absorbs. With 0.5 us of dead time the linearity moves
       from 0.73% to 1.07% of full scale, and the row fails only with about
       1.5 us of dead time.
     - serious
     - The design is not weakened. The entry stays as a listed miss with this
       calculation, and a second entry with the same patch fails the model
       row, which is then 50% off.
     - Fault entries membrane_mirror_1p5x and membrane_mirror_1p5x_model,
       not written yet (``tests:neuron:fault_membrane_mirror_1p5x``,
       ``tests:neuron:fault_membrane_mirror_1p5x_model``).
   * - R8
     - With the guard ring removed, every device still has its own tie within
       5 um, and LVS treats taps as wires. Neither the tie rule nor LVS fails.
     - serious
     - The style checker gets a ring rule. In a block with more than one
       supply domain, every matched and bias device lies inside a closed tap
       ring of its body type.
     - The ring rule's cases with a closed ring and with a 0.5 um gap, in
       ``tests/test_style.py``. Fault entry guard_ring_removed of
       ``signoff/neuron.toml``: its patch leaves out the side pieces that
       close the tap strips of each row into a ring, and the style checker
       prints FAIL guard_ring for every matched and bias device while every
       device keeps a tap strip within reach.
   * - R9
     - Synapse units of 12 um2 have a current sigma of 6.5% in weak
       inversion. The step from code 7 to code 8 then has a sigma of
       0.25 LSB, and all 40 samples stay within 0.5 LSB in only 12% of draws.
     - serious
     - Every unit has at least 48 um2 of gate (two 24F fingers at 4F).
     - ``synapse:spec:weight_dnl_mismatch``.
   * - R10
     - The locked model row had no corners key, so it ran at all seven
       corners, and the project cannot narrow a locked row.
     - minor
     - The locked row names the typical corner and states its reason.
     - ``neuron:spec:model_rate_error``.
   * - R11
     - A default pair of the neuron's 5.4 um2 gives 4.99 mV against the
       5 mV row, and a sigma from 40 samples scatters by 11%.
     - minor
     - Default pairs are sized for about 3.5 mV (11 um2 NMOS, 24 um2 PMOS).
     - ``primitives:spec:nfet_pair_offset_sigma``,
       ``primitives:spec:pfet_pair_offset_sigma``.
   * - R12
     - A shift printed as -0.3% fails a row that has only a maximum.
     - minor
     - Benches print shifts and errors as magnitudes.
     - Every figure of ``python3 -m sanecells.figures`` is a magnitude or a
       count. ``tests/test_figures.py`` checks a trip point below VTH, which
       prints a positive offset, and supply currents of either sign.
   * - R13
     - A refractory detector that trips at AVDD/2 makes the refractory time
       grow with AVDD, which costs up to 1.9%/V at 100 nA against 2%/V.
     - minor
     - The refractory time stays under 300 ns, and its trip point is a
       device threshold that does not follow AVDD.
     - ``neuron:spec:line_sensitivity``. In ``make sizing`` the timer trips
       at the threshold of its 1F NMOS detector at 50 nA (0.34 V at ff and
       125 C to 0.77 V at ss and -40 C), and the refractory time is 198 ns
       at worst (ss, -40 C). The refractory test of
       ``tests/test_sizing_second.py`` reads 175 ns at tt in a deck of the
       timer and detector, against 175 ns by hand.
   * - R14
     - The membrane charge is drawn from AVDD twice per spike, so a spike
       costs at least 6.6 pJ with the planned C and VTH, against a stretch of
       1 pJ.
     - minor
     - The stretch row asks for 5 pJ at most, which needs a smaller membrane
       charge. It stays a stretch row.
     - ``neuron:spec:energy_per_spike``, printed and gating nothing. Its
       bench is not written yet (``tests:neuron:energy_bench``).
   * - R15
     - With the measured slopes the preamplifier gain is about 3.1 rather
       than 4.
     - minor
     - None, because the offset budget still comes to about 7 mV against
       10 mV.
     - ``neuron:spec:threshold_offset_sigma``. ``make sizing`` gives a gain of
       3.71 to 3.88 from the fitted slope factors (n of 2.1 for the NMOS pair
       and 1.6 to 1.7 for the PMOS loads) and an offset sigma of 6.74 mV at
       worst (tt): 3.67 mV from the pair, 4.78 mV from its loads and 3.03 mV
       from the second stage. The pair test of ``tests/test_sizing_second.py``
       reads 4.01 mV from 40 samples of the pair against 3.67 mV.
   * - R16
     - The mim row compared the array with 2 fF/um2 times the drawn area.
       The kit model adds 0.15 um to each side, so units under about 6.6 um
       read more than 5% high.
     - minor
     - The row compares the extracted array with the same number of kit
       cap_mim_m3_1 units of the drawn size.
     - ``primitives:spec:mim_capacitance_error``, 3.73% at worst (mim_array)
       in ``signoff run signoff/primitives.toml``.
   * - R17
     - A SPIKE that rests high has no rising edge, so a count of rising edges
       reads 0.
     - minor
     - The zero-input bench counts every interval with SPIKE above DVDD/2,
       including one that is high at the start.
     - ``neuron:spec:zero_input_spikes`` and the counting tests of
       ``tests/test_figures.py``, among them a SPIKE that is high at the first
       point.

Bench time
----------

R5 asks that every bench count its time points before its CI form is fixed.
The first table gives the neuron's benches with the first sizing, before
E1, on the schematic netlist at all seven corners, as printed by
``taskset -c 0,1 python3 benches/studies/bench_times.py signoff/neuron.toml
rate quiescent zero_input pulse comparator_sweep``. CPU seconds are those of
``signoff sim`` and its ngspice runs on two cores, loading of the models
included. The quiescent and zero_input benches, at 508 points a run, show that
loading takes under 1 s a run. The comparator sweep counts DC points, which
cost at most 17 ms each (35.6 s over 2051 points), against at most 0.5 ms for
a time point of the rate bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - Time points, seven corners
     - Most in one run
     - CPU s
     - Wall s on 2 cores
   * - rate
     - 76116
     - 11292
     - 37.9
     - 21.1
   * - quiescent
     - 3556
     - 508
     - 6.8
     - 4.3
   * - zero_input
     - 3556
     - 508
     - 5.9
     - 3.8
   * - pulse
     - 33856
     - 4906
     - 16.7
     - 10.0
   * - comparator_sweep
     - 2051 (DC)
     - 293
     - 35.6
     - 20.0

The whole ``signoff run signoff/neuron.toml`` on that schematic took 56 s on
two cores, against the 35 minutes that the plan's CI budget gives the neuron
with its faults.

On the reduced extraction of the layout (E2), the same benches gave the
table below, printed by the same command with ``--view extracted``. The rate
bench needs about the same time points as on the schematic and six times the
CPU time, because the netlist holds about 300 capacitors between the nets.
The comparator sweep costs at most 64 ms a DC point.

.. list-table::
   :header-rows: 1

   * - Bench
     - Time points, seven corners
     - Most in one run
     - CPU s
     - Wall s on 2 cores
   * - rate
     - 77852
     - 11509
     - 236.5
     - 133.5
   * - quiescent
     - 3556
     - 508
     - 17.5
     - 11.5
   * - zero_input
     - 3556
     - 508
     - 19.1
     - 12.9
   * - pulse
     - 34038
     - 4927
     - 85.3
     - 48.2
   * - comparator_sweep
     - 2051 (DC)
     - 293
     - 130.2
     - 67.8

The five benches take 274 s of wall time on two cores, so none was shortened
further. The whole ``.ci/run`` on a clean clone of commit 6cb82e6, with an
empty HOME on two cores (``taskset -c 0,1``), took 802 s against the 60
minutes of the budget. Its two configurations are both in it, and the spec
check of the neuron took 262 s. Since ``make test`` builds what the tests read
and runs first, ``.ci/run`` on a clean clone of commit 0fe2f49, in the same
way and with no other run on the machine, took 1009 s, of which pytest took
369 s.
The rate bench limits its step to a five-hundredth of each current's run and
lets ngspice shorten it at the edges. That is only accurate with a charge
tolerance of 0.1 fC and reltol of 1e-4. With ngspice's default of 10 fC,
which is 15 mV on the membrane, the reset edges lost charge in a first
version of the deck, and the 3 nA rate read 6% low at tt. With the tighter
tolerances, ``test_rate_step_limit_does_not_move_the_3na_rate`` reads
2438.67 Hz at 3 nA and tt against 2438.63 Hz with a step limit forty times
smaller.

Cases found after the first review
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - The zero-input bench starts with a discharged membrane. VMEM needs
       0.67 pF x 1.5 V = 1.0 pC to reach VTH, so the 2 ms window shows a
       spike only for a net charging current above 0.5 nA. With a net 0.3 nA
       at ff and 125 C, VMEM reaches 0.90 V, the row passes and the neuron
       fires every 3.4 ms.
     - serious
     - The bench sets VMEM to 1.45 V (50 mV below VTH) by an initial
       condition, and adds one to ``zero_input.spikes`` when v(VMEM) at 2 ms
       is above that value. By hand, 0.3 nA into 0.67 pF reaches VTH after
       0.11 ms (count 1) and would move VMEM by 0.90 V in 2 ms. Any net
       charging current above 17 pA gives a spike in the window, and a
       smaller one fails the VMEM check.
     - ``neuron:spec:zero_input_spikes`` and the counting tests of
       ``tests/test_figures.py``, among them a VMEM that ends above its
       start. In ``signoff run signoff/neuron.toml`` on the schematic no
       corner spikes, and VMEM falls from 1.45 V to 0.42 V (ss, -40 C) or
       lower in the 2 ms, as the zero_input post log prints.
   * - C2
     - No synapse row bounds the OUT current at code 0. DNL takes
       differences, the INL line passes through code 0 and compliance uses
       the full code. At ff and 125 C the four branches sink 5.42 nA at
       code 0 (``branch_leakage.sp``), and the neuron fires at about 5 kHz
       with every weight at zero.
     - serious
     - The synapse steers each branch current to OUT or to AVDD through a
       pair of switches whose off switch has its gate below its source
       (about 6 pA each at ff and 125 C). The code0_current row holds the OUT
       current at code 0 to 0.05 nA at every corner. At ff and 125 C two
       switches in series per branch (2.29 nA) and 2 um switches (0.44 nA,
       switches alone) stay far above that row.
     - ``synapse:spec:code0_current``. The synapse is not built yet. Studies
       ``switch_leakage.sp`` and ``branch_leakage.sp``.
   * - R4b
     - The same study gives 0.77 nA at 1.5 V at ff and 125 C for a reset
       switch of W/L 2 at 1F, which alone exceeds the 0.5 nA budget of the
       membrane sink.
     - serious
     - The reset switch is two 0.5 um fingers at 4F with its own role,
       hold. Every switch on a nanoamp node is drawn at 4F or held off with
       its gate below its source.
     - ``make sizing``: the reset switch MRS (hold, two 0.5 um fingers at
       2 um) leaks 33 pA at VTH at ff and 125 C, from the fitted off current
       with its drain junction. ``neuron:spec:rate_linearity`` at ff and
       125 C.

Review of the leakage changes
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - The hand rate formula had no leak term. At 2 nA and tt a 0.2 nA leak
       gives 1790 Hz against the formula's 1988 Hz, so a model built on it
       fails the 5% model row at 2, 3 and 5 nA.
     - minor
     - The rate formula and the behavioural model subtract the whole VMEM
       sink, taken from the hand sizing.
     - ``neuron:spec:model_rate_error``. ``make sizing`` prints the rate at
       every bench current and corner from
       f = (I - I_leak) / (C x VTH + (I - I_leak) x t_dead).
   * - L2
     - The reset switch was labelled hold, which no role list or length
       table named, so the style checker could not decide its length. Its
       0.42 um fingers were no F multiple.
     - minor
     - Role hold at 4F is in the length table, the generators and the style
       checker. Switches take 1F (0.5 um) fingers.
     - ``test_hold_length_is_4f`` (cases at 4F and at 4F + 0.01 um) and
       ``test_hold_role_takes_4f``.
   * - L3
     - Four synapses at the 0.05 nA code-0 limit sink 0.2 nA through IN,
       which the membrane mirror copies into VMEM. With a 0.2 nA leak, a
       leak 5% low lets the neuron fire about every 0.1 s with every weight
       at zero.
     - minor
     - The leak stays above 0.25 nA over corners and 3 sigma of mismatch.
       The synapse's design target is 25 pA, and the row stays as locked.
     - ``make sizing``: the leak is 0.362 nA (ss, -40 C) to 0.456 nA (ff,
       125 C), 0.269 nA at 3 sigma low at worst (ss, -40 C); the sources,
       four synapses at the limit and the mirror's own off current, are
       0.200 to 0.207 nA; the least sink exceeds them by 0.069 nA (ss,
       -40 C). ``synapse:spec:code0_current``.
   * - L4
     - A code-0 deck with the neuron's PMOS diode on OUT left IN nearly
       floating at ff and -40 C, and ngspice returned +8.0 nA and -7.6 nA in
       two runs.
     - minor
     - A leakage bench drives every nanoamp node from a source. The code-0
       bench holds OUT at 2.8 V.
     - The code0_current bench (``synapse:spec:code0_current``). The sizing's
       leak points hold VMEM from a source.
   * - L5
     - R9 took n x UT as about 36 mV, but the kit's 140 mV a decade gives
       61 mV, so 12 um2 units pass all 40 samples in about 96% of draws, and
       48 um2 units put 1.3 pF on IREF.
     - minor
     - Units have at least 24 um2 of gate (0.107 LSB sigma for the step from
       7 to 8). R9's fix is replaced by this one.
     - ``synapse:spec:weight_dnl_mismatch``. The fits give n of 2.0 to 2.2
       for the NMOS at every length, 130 to 140 mV a decade at 27 C.

Cases found by the hand sizing
------------------------------

The hand sizing (``make sizing``) fits the kit's devices at every corner and
sizes every block from the fits. These cases came out of it. Each figure is
printed by ``make sizing`` unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - The plan's leak divider (100 nA to 5 nA, then to 0.3 nA, in 4F
       mirrors) does not keep its unit ratios in the kit. A 4F PMOS copy at
       2.8 V of source-drain voltage carries 64% more than its diode at 0.9 V
       (DIBL of 9.8 mV/V at tt in the fits), and a stack of weak-inversion
       units carries 4% (-40 C) to 25% (125 C) more than its ratio. A first
       sizing with a 4F PMOS stack read 0.53 nA at ss and -40 C and 1.08 nA
       at ff and 125 C in ngspice, against 0.42 nA by its ratios, so no
       nominal fits between the 0.25 nA floor and the 0.5 nA sink.
     - serious
     - An NMOS copy sinks current and an NMOS diode must be fed, so the
       divider turns once through PMOS. The first step is a 12F PMOS diode
       of four units with one unit out (DIBL 2.9 mV/V), fed 50 nA by an NMOS
       copy of the bias diode. The
       second is a 4F NMOS diode of six units against a stack of seven on
       VMEM. The sizing takes the leak from kit operating points of the
       divider at every corner, with VMEM held from 0.2 V to VTH: 0.362 nA
       (ss, -40 C) to 0.456 nA (ff, 125 C), against 0.298 nA by the ratios.
       The nominal is above the plan's 0.3 nA, because the 0.25 nA floor at
       3 sigma (8.3% at -40 C) needs it.
     - The sink test of ``tests/test_sizing_second.py`` (a deck of the whole
       VMEM node at ff and 125 C).
   * - S2
     - The leak's floor at 3 sigma needs about 450 um2 of gate in weak
       inversion, where a current's sigma is its threshold sigma over n UT
       (42 mV for the NMOS and 34 mV for the PMOS at -40 C). Drawn as rows of
       the row drawer, the divider takes 1660 um2, and the neuron comes to
       4312 um2 without the wiring between rows, against the 3000 um2 of the
       cell area row. The plan allowed 100 um2 for the divider and the output
       stage.
     - serious
     - None in the sizing. The area is printed as a miss and listed as
       ``tests:sizing:area_um2``. The floorplan must take it back, for
       example with a primitive that draws a series stack on one diffusion
       without a track for each inner node, or with rows that share their
       rings. A change of the leak's floor or of the cell area is not an
       option. The layout abuts the rows' rings but still draws the stack
       one segment a device, and its leak rows take 1603 um2 (Area of the
       layout).
     - ``tests:sizing:area_um2``, the floorplan printout
       ``doc/neuron_floorplan.txt``, ``neuron:spec:cell_area``.
   * - S3
     - With the plan's 25 nA cascode bias, the membrane mirror's M1 and M2
       keep about three thermal voltages of VDS at ss and -40 C and 100 nA,
       the case that gave 0.70% of ratio error in the pair and mirror study.
       The cascode's source sits that VDS from its body, and the body effect
       raises its VSG, which takes another quarter of the VDS. At 50 nA with
       cascodes of W/L 8, a deck of the mirror gave 67.6 mV (3.4 thermal
       voltages) at ss and -40 C.
     - minor
     - The cascode bias is 100 nA and the cascodes have W/L 16. The hand
       sizing gives 135 mV of VDS (6.7 thermal voltages) at worst (ss,
       -40 C) and keeps VMEM within 1% of its current up to 2.77 V at
       AVDD = 3.0 V, 1.07 V above VTH + 0.2 V.
     - ``make sizing`` (membrane mirror rows). The headroom tests of
       ``tests/test_sizing_second.py`` at ss and -40 C.
   * - S4
     - In weak inversion a copy with other fingers than its diode is off by
       the threshold difference over n UT. The fits give 14 mV between 2 um
       and 4 um PMOS fingers at 4F (about 30% of current) and a 4F PMOS copy
       gains 1.6 times at 3 V over its diode.
     - minor
     - Every bias copy has the finger width of its diode: 4 um for the NMOS
       bias and for the one PMOS diode of 100 nA, which replaces the plan's
       25 nA PMOS branch. The sizing copies currents through the fitted DIBL
       at each device's own drain voltage (the timer recharge reads 122 to
       132 nA). The quiescent current is 0.61 uA to 0.62 uA against 5 uA.
       After the re-sizing (S6 to S8), the NMOS bias and its copies have
       2 um fingers, and MTR and MDP the 0.5 um fingers of MB. The copy of
       the leak's PMOS step is the one exception, on purpose (S6).
     - ``make sizing``. The refractory test of
       ``tests/test_sizing_second.py``.

   * - S5
     - The preamplifier's PMOS sources carry three quarters of the pair
       current, so while VMEM is below VTH the VMEM-side output rests near
       AVDD, 0.73 V above its balance, and slews back at each crossing. The
       plan's 0.5 us of dead time assumed a small-signal comparator. With the
       first loads (8 um2 diodes and mirror devices, a second pair of four
       fingers), the comparator deck of ``tests/test_sizing_second.py``, run
       on those sizes at tt, gave 570 ns from VMEM
       crossing VTH at 0.15 V/us to FIRE rising and 425 ns from a reset to
       FIRE falling, so the RESET high time and the dead time nearly doubled.
     - serious
     - The loads are halved (4 um2 diodes and mirror devices, two fingers in
       the second pair), which costs 0.4 mV of offset. The hand sizing slews
       the railed output over the VMEM ramp and takes the dead time at each
       input current. ``make sizing`` gave a RESET high time of 584 ns and
       a rate linearity of 1.76% at worst, before E1 raised the currents;
       after E1 it gave 706 ns and 2.02%, with 20 fF of wiring a node, and
       after the re-sizing (S6 to S8) 642 ns and 2.03%. A clamp
       on the preamplifier outputs would remove the slew, and is not drawn.
     - The comparator tests of ``tests/test_sizing_second.py`` at tt, with
       the sizing of E1 and 20 fF on each node of the deck: deck 482.8 ns
       and 432.1 ns against 597.5 ns and 481.4 ns by hand, and with the
       re-sized devices 469.2 ns and 370.6 ns against 596.5 ns and 420.0 ns.
       ``neuron:spec:rate_linearity``, ``neuron:spec:spike_pulse_width``.

   * - S6
     - The leak chain must fit 230 um2 (A1), with equal diode and copy
       areas in each step, so each step divides by stacking its copy. With
       the same finger width in diode and copy (2 um NMOS, 2 um PMOS), the
       chain of 224 um2 reads 0.432 nA at ss and -40 C and 0.630 nA at ff and
       125 C at VTH/2, a spread of 1.46. Its NMOS stack on VMEM carries 0.995
       (ss, -40 C) to 1.244 (ff, 125 C) times its ratio (S1). With 9.5% of
       sigma at -40 C, no nominal meets both the 0.25 nA floor and the
       0.5 nA sink, which allow a spread of about 1.33.
     - serious
     - The copy of the PMOS step is a stack of four with 1 um fingers
       against 4 um fingers in its diode. The kit gives it 2.81 (ff, 125 C)
       to 4.60 (ss, -40 C) times its W/L ratio, falling with temperature,
       which offsets the NMOS stacks, and the leak spreads by 1.28. The chain holds 224 um2 (MNB1 and MNB2, MNK1
       to MNK4 and MKD, MKS1 to MKS4 at 32 um2 a side, MKR and MKP1 to MKP4
       at 48 um2). The leak at VTH/2 is 0.353 nA (ss, 125 C) to 0.451 nA
       (ff, -40 C), its sigma 5.4% (125 C) to 8.5% (-40 C) with gm/I of each
       device, its floor 0.290 nA (ss, 125 C) and the whole sink 0.455 nA
       at most (ff, -40 C). The cancellation rests on the kit's
       narrow-width model of the 12F PMOS, which ss and ff move by 4% at
       most at one temperature. The re-sizing with the drawn rows as the
       cost keeps the same cancellation with a stack of three 0.5 um copies
       under a 2 um diode: 2.73 (ff, 125 C) to 3.65 (ss, -40 C) times the
       ratio, a leak of 0.401 nA to 0.473 nA and a spread of 1.18.
     - ``python3 -m benches.studies.leak_chain``, which runs both chains
       at every corner. The leak rows of ``make sizing`` at every corner. The leak sigma
       test of ``tests/test_sizing_second.py``, now at the corner of the
       largest hand sigma: 200 mismatch samples gave 7.10% against 8.51%
       by hand at ss and -40 C for the first chain, and 8.18% against
       10.22% at ff and -40 C for the searched one. The sink test at ff and
       125 C (deck 0.3928 nA against 0.3905 nA by hand for the first chain,
       0.4620 nA against 0.4617 nA for the searched one).
       ``neuron:spec:zero_input_spikes``.
   * - S7
     - The timer recharge MTR (200 nA) and the detector source MDP (150 nA)
       copied the PMOS diode MPB, whose density of 12.5 nA a square is set
       by the matched sources MAS1 and MAS2. At 4F they need 64 um2 and
       48 um2, and with the tails and the bias copies the group of devices
       sized for current would hold 232 um2 against 170 um2.
     - minor
     - MTR and MDP copy the cascode bias diode MB (12F, 100 nA in W/L 1/6)
       with its 0.5 um fingers, four and two of them, 12 um2 and 6 um2. The
       recharge current is 214 nA and the detector's 102 nA, and the
       refractory time is 191 ns at worst (ss, -40 C). TIMER and DET
       now switch against CBIAS through the gate-drain capacitance of MTR
       and MDP instead of against PBIAS, which feeds the preamplifier. They
       switch only while RESET holds VMEM.
     - The refractory test of ``tests/test_sizing_second.py`` at tt: deck
       165.5 ns against 164.1 ns by hand. On the extraction,
       ``neuron:spec:spike_pulse_width`` reads 543 ns to 746 ns (ss, -40 C)
       and ``neuron:spec:rate_linearity`` 1.85% (ss, 125 C).
   * - S8
     - With the bias diode MNB at W/L 8 (four 4 um fingers), a 300 nA tail
       is twelve 4 um fingers, 96 um2, and the three tails alone exceed the
       170 um2 of the devices sized for current.
     - minor
     - MNB is a stack of two devices of four 2 um fingers, 32 um2 at W/L 2,
       so its copies run at four times the density. The tails MAT, MBT and
       MOL are six 2 um fingers (24 um2) at an inversion coefficient of
       0.04, and MNP and MNC two. The least headroom of these copies at
       AVDD = 3.0 V is 0.48 V (MAT, ss, -40 C). The group holds 138 um2.
     - The headroom table of ``make sizing`` at every corner. The comparator
       tests of ``tests/test_sizing_second.py`` at tt (deck 469.2 ns and
       370.6 ns against 596.5 ns and 420.0 ns by hand).
       ``neuron:spec:rate_linearity``, ``neuron:spec:comparator_fire_high``.
   * - S9
     - A search over finger counts found its least rows (1987 um2 by
       estimate) with stacks of single-finger members and with MB, MDP, MNP
       and MNC of one finger. A single finger breaks the talk's rule that
       every transistor has two fingers, because its parameters change with
       the direction of its current, and the search would have kept it.
     - moderate
     - Every choice of the knob table gives each device an even count of
       two fingers or more, and a leak step of an odd count is refused. The
       rows of the kept search take 2398.2 um2 (Area of the layout).
     - ``tests/test_search.py``: every candidate's devices have even
       counts of two or more, and an odd step is refused. The style
       checker's two_fingers rule on the neuron (``make style``).

Cases found on the extracted layout
-----------------------------------

The layout (``make neuron``) is extracted by ``signoff`` with Magic, and the
benches run on that netlist at the seven corners. These cases came out of it.
Each figure is from ``signoff run signoff/neuron.toml`` on the layout of its
time unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - The hand sizing allowed 2 fF of wiring on each node. The first routed
       layout, with a channel of met1 spines left of the rows and every
       track across its whole row, put 16 fF to 52 fF on the comparator and
       refractory nodes, which are driven by 12.5 nA to 100 nA. The
       comparator delay at 100 nA doubled, the RESET high time nearly
       tripled, and rate_linearity read 4.04% to 4.43% at the seven corners.
       Met3 jumpers in place of the channel, tracks cut at their last riser
       and the refractory PMOS devices in a well of their own beside the
       logic row brought the nodes down to 11 fF to 25 fF, and still
       rate_linearity read 3.12% to 3.42% and spike_pulse_width 1743 ns at
       worst, against 3% and 1000 ns.
     - serious
     - The hand sizing allows 20 fF of wiring a node. The tails of the
       preamplifier, the second stage and the output stage carry 300 nA
       (MAT, MBT and MOL of twelve fingers), and their loads keep their
       current density (MAS1 and MAS2 of six fingers, MAD and MBM with 3 um
       fingers). The detector carries 150 nA (MDP of six fingers) and the
       timer recharges at about 250 nA (MTR of eight fingers). The hand
       quiescent current rises from 0.61 uA to 1.11 uA, and the offset sigma
       falls from 6.7 mV to 5.3 mV.
     - On the extraction, rate_linearity 1.64% (ss, -40 C) and
       spike_pulse_width 567 ns to 756 ns (tt, -40 C). The refractory test
       of ``tests/test_sizing_second.py`` gives each node of its deck the
       same 20 fF: deck 195.8 ns against 178.2 ns by hand at tt.
   * - E2
     - ``signoff`` extracts with Magic's extresist and no simplification.
       The neuron's netlist then holds 18,000 to 31,000 resistors, nearly
       all in the meshes of the tap rings and the wells, some of them over
       1e9 ohm. A 120 us transient at 20 nA, one thread with the benches'
       tolerances, took 929 s on it against 10 s on the reduced netlist
       below, so the benches would take hours a corner.
     - serious
     - ``make extract`` takes Magic's netlist with ``signoff extract`` and
       reduces it with ``python3 -m sanecells.reduce``. A net becomes one
       node when twice its largest resistance from its port (or first device
       terminal) to a device terminal, times all capacitance on it, stays
       under 1 ns, and it keeps all its capacitance. A piece that no device
       or port touches, such as a dummy poly stripe, goes to ground. Every
       net of this layout stays under 0.75 ns (AVDD: 1471 ohm and 501 fF),
       so the reduced netlist holds the devices and about 300 capacitors.
       ``signoff`` checks that it matches the schematic and holds at least
       half of Magic's capacitance.
     - ``tests/test_reduce.py``: two 1 kohm paths (1000 ohm doubled), 300 ohm
       and 700 ohm branches in both orders, a net just under and at the
       bound, and garbled netlists. The study
       ``benches/studies/reduction_check.py`` compares the spike times of
       both netlists at 20 nA and tt, VMEM started at 1.45 V: the first
       rising and falling SPIKE edges and the second rising edge differ by
       -1.4 ns, -6.3 ns and +2.4 ns, and the period of 59.52 us by 0.006%.

   * - E3
     - With the re-sized leak chain, the nets KP1 and KP3 inside the PMOS
       stack MKP1 to MKP4 ran on a met1 lane above the leak PMOS row. The
       rise of a 12F gate bar to its track is met1 nearly as long as the gate,
       5.69 um by 3.62 um there, and the lane passed 0.14 um from its end,
       which both decks fail as wide-metal spacing (m1.3ab and met1.3b,
       0.28 um).
     - minor
     - The row drawer keeps a side's lane 0.28 um (m1.3b) beyond the via1
       landings of its tracks when a gate rise on that side is wider than
       3 um, and 0.14 um otherwise. The leak PMOS row keeps KP1 and KP3 on
       its top lane, 0.14 um further out. No cell of the library changed (a
       KLayout XOR of every layer).
     - ``test_lane_keeps_wide_metal_spacing_from_a_long_gate_rise`` in
       ``tests/test_row.py``, with rises of 3170 nm and 2810 nm on either
       side of the 3 um. ``signoff run signoff/neuron.toml`` (drc), which
       failed on the lane at two places in KLayout and six in Magic.
   * - E4
     - The met3 jumpers were placed from the left edge of the rows, where
       they crossed the first devices of each row. On the first layout with
       tracks over the devices, whose jumpers were placed as in 184e6ff,
       met3 covered 52.4% of MB1's gate area and 43.6% of MB2's, and 18.8%
       of MKS1's while the rest of the MKD group had none, and a track
       carried right to its jumper ended over one finger of MA1 (7.5% of
       its gate under met2 against 7.0% for MA2). The talk's stress rule
       applies to every metal layer.
     - moderate
     - A jumper never crosses a gate of a matched or bare group in the rows
       that it spans, a track carried to its jumper runs over the whole of
       every group that it enters, and the jumpers are placed longest
       first, because they cross the most groups. The capacitors' boxes
       are kept out of the jumpers' way.
     - ``test_metal_over_the_halves_of_every_matched_group_is_equal`` on
       met1 to met4 in ``tests/test_neuron_layout.py``, which found the
       case; ``signoff run signoff/neuron.toml`` (drc, lvs, spec).
   * - E5
     - On Magic's full extraction from 0 V, SPIKE is high while only DVDD
       is up, and 1 us supply ramps send one spike. zero_input starts from
       an operating point.
     - moderate
     - The README states the power-up.
     - Not built yet: ``neuron:spec:startup_first_interval``.

Cases found in the primitives
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - A draw of random generator parameters found
       ``device("nfet", width=6.915, fingers=8, role="pair")`` failing the
       mcon spacing of 0.19 um at all four ring corners in both decks. The
       side pieces filled their li with mcons, which for 7, 8 or 9 licons
       more than a multiple of 18 ended 40 nm to 65 nm from the side's end,
       while the strip's mcon row passes 120 nm beyond it. The corner
       spacing was 160 nm in that cell. No side of the neuron's rings has
       such a height, since the fix leaves the neuron unchanged.
     - serious
     - Each side of a closed ring keeps its mcons 70 nm inside its ends
       (``CORNER_KEEP`` in the tie drawer), which holds 190 nm across the
       corner at every height. Every other cell of the library and the
       neuron is unchanged on every layer (a KLayout XOR against the
       drawing before the fix).
     - The eight ring corner cells in ``signoff run
       signoff/primitives.toml`` (drc, lvs, pex), which failed drc on the
       drawing before the fix at 160 nm to 180 nm; the fault
       ``ring_corner_keep_dropped``; the study
       ``python3 -m benches.studies.ring_corner`` with its tests in
       ``tests/test_studies.py``, and the side tests of
       ``tests/test_ties.py``.
   * - P2
     - Once a gate net ran over the devices, the row drawer left its wide
       gate pad out of the check that sets a lane's spacing. With a 6 um
       gate, the lane above came 0.22 um from the pad against m1.3b's
       0.28 um.
     - minor
     - The lane's spacing is set by every pad and column of its side,
       whether its net runs over the devices or in a channel. No layout
       had been drawn with the fault.
     - ``test_lane_keeps_wide_metal_spacing_from_a_long_gate_rise`` in
       ``tests/test_row.py``, now run with and without tracks over the
       devices.
   * - P3
     - With tracks over the devices, the device cells' rings are 1.28 um
       lower, so the ring corner cells no longer had the side heights of
       their names, and the ring corner fault would have been judged on
       rings that never had the fault.
     - minor
     - The ring corner cells are 1.28 um wider (8.195 um, 7.855 um,
       7.515 um and 8.255 um), which gives the same openings of 9.25 um,
       8.91 um, 8.57 um and 9.31 um.
     - ``test_ring_corner_cell_sits_where_its_name_says`` in
       ``tests/test_library.py``; the fault ``ring_corner_keep_dropped``
       in ``signoff run signoff/primitives.toml``.

Review of the area plan
-----------------------

After the first whole layout drew 7132 um2 against 3000 um2, the plan gained
targets for the gate, the rows and the margins, and a review of that plan
found four faults. The neuron is brought under the limit in three steps: a
denser row drawer measured on the first devices, a re-sizing with the
drawer's estimate in the loop, and a re-packing of the rows. The first two
steps are done, so A3 gives the fix that the re-packing makes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A1
     - With the bias diode MNB cut to 8 um2 and the divider unchanged, the
       leak's sigma at ss and -40 C rises from 8.33% to 10.19% and its
       3-sigma floor falls to 0.249 nA, because MNK copies MNB into the leak.
     - serious
     - MNB and MNK belong to the leak chain's budget of 230 um2. MNB1 and
       MNB2 and MNK1 to MNK4 keep 32 um2 each. The re-sizing with the drawn
       rows as the cost (Area of the layout) gave the later steps copies of
       less area than their diodes, 24 um2 against 18 um2 in the PMOS step
       and 48 um2 against 24 um2 in the last, because the floor holds with
       them. The chain holds 178 um2, its sigma is 10.2% at worst
       (ff, -40 C) and its floor 0.283 nA at worst (ss, -40 C).
     - The leak floor of ``make sizing`` at every corner (leak, 3 sigma
       low), the leak sigma test of ``tests/test_sizing_second.py`` and
       ``neuron:spec:zero_input_spikes``, all met.
   * - A2
     - With the drawer of the first layout, the re-sized neuron (563 um2 of
       gate) draws about 3500 um2 of rows, a 16% gate share, because every
       device keeps up to 2 um dummies, 0.645 um gaps and a met2 track for
       each net.
     - serious
     - The drawer is denser, measured on the first devices in the table
       below: shared stripes, 1F stripes for unmatched roles, nearer bars,
       copies and series devices on one diffusion, rails from the ring,
       local nets on met1 lanes and nearer tracks. The rows of the first
       devices went from 4955 um2 (24.6%) to 4013 um2 (30.3%). The sizing's
       area estimate draws the rows with the drawer and places them as the
       layout does. As this case foresaw, the re-sized devices (587 um2 of
       gate) take 3200 um2 of rows, an 18.3% share.
     - ``doc/neuron_floorplan.txt``;
       ``test_sizing_estimate_is_within_5_percent_of_the_drawn_box`` in
       ``tests/test_neuron_layout.py`` (the estimate equals the drawn box,
       6207.3 um2 after the re-sizing and 5442.1 um2 with tracks over the
       devices); ``neuron:spec:cell_area`` (pending).
   * - A3
     - The well margins and region gaps take 12.34 um of height across the
       cell (941 um2 at 76.28 um of width), more than the 10% unused
       allowance.
     - minor
     - Margins and unused area get their own lines in the floorplan
       printout, against 400 um2 and 200 um2. The re-packing joins the timer
       well to the AVDD well and puts the DVDD well in a corner. Not applied
       yet: the printout gives margins, gaps and unused area on one line,
       3007.6 um2 after the re-sizing.
     - ``doc/neuron_floorplan.txt``; ``neuron:spec:cell_area`` (pending).
   * - A4
     - The gate targets add up to 625 um2, not 600 um2, because the matched
       devices and the logic keep 225 um2.
     - minor
     - The target is 625 um2. ``make sizing`` prints the gate of each block
       and of each group against its target, and the neuron's against
       625 um2: 587.0 um2, of which 224.0 um2 in the leak chain, 138.0 um2
       in the copies sized for current and 225.0 um2 in the rest.
     - The gate table of ``make sizing`` and the gate tests of
       ``tests/test_sizing.py``; ``test_gate_of_the_rows_is_the_sizing_gate``
       in ``tests/test_neuron_layout.py``.

Review of the second area plan
------------------------------

After the re-sizing, the rows alone took 3200 um2 against the 3000 um2 cell
area, and the plan gained two steps (routing over the devices, and re-sizing
with the drawn rows as the cost) and the behavioural model's form. A review
of those found eight faults, M1 to M8. The plan was changed for every one.
M3 and M7 bear on the routing over the devices, and M4 to M6 on the
re-sizing with the drawn rows as the cost, both done; the others are marked
with the later work that covers them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - M1
     - A Verilog-A model that keeps a crossing time in a variable holds no
       state in ngspice 45 under openvaf, so the model row would fail and
       the mirror fault on the model would test nothing.
     - serious
     - Every state of the model lies on an internal node with ddt.
     - Not built yet: the behavioural model, ``handover:model`` and
       ``neuron:spec:model_rate_error`` in ``signoff/pending``.
   * - M2
     - The plan's dead time left out the RESET high time, which holds the
       membrane for the whole spike (543 ns to 746 ns on the extraction), so
       the model would read 5.2% to 7.0% high at 100 nA.
     - serious
     - The dead time is the delay to RESET plus the RESET high time, and
       the model's C is the MiM's plus the VMEM node's extracted
       capacitance. Nothing is fitted to the extracted rate.
     - Not built yet: ``neuron:spec:model_rate_error`` and
       ``tests:neuron:fault_membrane_mirror_1p5x_model`` in
       ``signoff/pending``.
   * - M3
     - A track over an ABBA pair puts the middle drain's track over one A
       finger and one B finger only. The kit's models have no stress term,
       so neither the extraction, the Monte Carlo run nor the style
       checker would show the offset.
     - moderate
     - Every track over a matched group spans the whole group, or the
       group carries none. Each common-centroid segment is a group, and the
       leak chain's three diodes with their copies are bare groups. A gate
       riser lies over a group only where all its gates are on one net, and
       then over every gate. A track carried to its jumper spans every
       group that it enters, and the met3 jumpers skip every gate of a
       group (E4).
     - ``test_metal_over_the_halves_of_every_library_pair_and_mirror_is_equal``
       and ``test_a_track_over_one_half_only_is_found`` in
       ``tests/test_row.py``;
       ``test_metal_over_the_halves_of_every_matched_group_is_equal`` (met1
       to met4) and ``test_no_track_runs_over_the_leak_chain`` in
       ``tests/test_neuron_layout.py``. All pass.
   * - M4
     - A 12F device drawn as three 4F units in series is read by the style
       checker as a 4F device of role bias and fails, and it saves no
       channel length.
     - moderate
     - Dropped from the plan. A 12F device stays one 12F device, as MB,
       MTR, MDP, MKR and MKP1 to MKP3 are after the re-sizing, whose knob
       table offers no stack of shorter units in their place.
     - The style checker's length cases in ``tests/test_style.py``;
       ``make style`` on the re-sized neuron, which passes.
   * - M5
     - MTR and MDP have no 4F diode of their own current to copy, and
       copies of MPB would widen the devices on the 20 fF timing node.
     - minor
     - The re-sizing weighs row length against the timing node's
       capacitance by the refractory time and the pulse width at every
       corner.
     - The search's refractory budget, which refused copies of MPB with
       4 um fingers (306 ns at tt), so MTR became two 1 um fingers of MB's
       12F copy; ``neuron:spec:spike_pulse_width`` (met, 788 ns at worst).
   * - M6
     - An example chain removed MNK and MKR but no mismatch step, and the
       Leak row described an older chain.
     - minor
     - The example is dropped, and every device that replaces MNB or MNK
       stays in the leak's mismatch budget.
     - The leak floor of ``make sizing`` at every corner, which every
       candidate of the search is checked against; met by the kept chain
       (0.283 nA at worst).
   * - M7
     - Once tracks run over the devices, a capacitor placed over tracks
       could lie over a matched device, and a track under a timing plate
       couples to it unless the plate's bottom is on VSS.
     - minor
     - Both capacitors lie over the logic row and the gap beside it, and
       both bottom plates (met3) are on VSS.
     - ``test_capacitors_lie_over_no_matched_device`` in
       ``tests/test_neuron_layout.py``; the refractory time inside
       ``neuron:spec:spike_pulse_width``. Both pass.
   * - M8
     - The mirror fault's patch was said to widen the device in the
       schematic and layout in one place and in the sizing in another, and
       the committed xschem views are not rebuilt from the sizing.
     - minor
     - The patch widens M2 in the sizing, and the fault's build writes the
       schematic, netlist, layout and extraction again.
     - Not built yet: ``tests:neuron:fault_membrane_mirror_1p5x`` in
       ``signoff/pending``.

Review of the power-up change
-----------------------------

The plan moves both shifter inverters into the DVDD well, ties the timing
capacitor to AVDD and draws the start-up bench's IN through a kit NMOS. A
review of that change on the schematic found four faults, U1 to U4, and the
plan was changed for every one. The figures are the review's, from its own
decks. The change is not built yet, so the drawn neuron keeps the first
shifter and the timing capacitor on VSS (E5), and every row below waits for
the change and its start-up bench.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - U1
     - AVDD ramps of 300 ns to 500 ns gave a false spike (first-interval
       ratio 0.004 to 0.017 at tt and at ss, ff and tt at -40 C). FIRE
       rises for a few hundred nanoseconds while the second stage lags
       AVDD, and it empties the timing node before the cascode bias that
       recharges it has settled. Ramps of 1 us passed at every corner.
     - moderate
     - The datasheet will give 1 us as the least AVDD ramp. The start-up
       bench will run 1 us ramps in both orders as a second case, in which
       no SPIKE edge may come before both supplies are valid.
     - The start-up bench's second case at every corner. Not built yet:
       ``neuron:spec:startup_first_interval``.
   * - U2
     - With AVDD first, the membrane integrates from the moment AVDD is
       valid, so the first interval also holds the wait for DVDD. At ff and
       125 C the ratio read 0.586 with 1 us between the ramps and 0.487
       with 6 us, and 100 us ramps put an ordinary spike before both
       supplies were valid.
     - moderate
     - The row's stimulus will ramp each supply in 10 us, the second
       starting where the first ends, and the datasheet will give the
       figure for that sequence.
     - Not built yet: ``neuron:spec:startup_first_interval`` at every
       corner.
   * - U3
     - The changed netlist puts the timing capacitor's bottom plate (met3)
       on AVDD, while the layout straps it to the logic row's VSS track and
       draws the first shifter PMOS in a shared AVDD diffusion, so LVS
       would fail. A timing node on met3 would lose the shield over the
       tracks below.
     - moderate
     - The timing capacitor's bottom plate will be on AVDD with a strap of
       its own, and its top plate the timing node. The first shifter PMOS
       will move from the shared AVDD diffusion into the DVDD well.
     - drc, lvs and pex of the changed neuron, and the refractory time
       inside ``neuron:spec:spike_pulse_width``. Not built yet.
   * - U4
     - While DVDD ramps with RESET low, both devices of the DVDD inverter
       are below threshold, and SPIKE floats up to 0.56 V at ss and -40 C,
       0.65 of DVDD at that moment. A level at half of the present DVDD,
       as the pulse and rate benches take it, would count a spike.
     - minor
     - The start-up bench will judge SPIKE against a fixed 0.9 V.
     - Not built yet: the start-up bench, under
       ``neuron:spec:startup_first_interval``.

Area of the layout
------------------

The cell_area row holds the bounding box to 3000 um2. The first four layouts
below were drawn with the first row drawer, and the rows of the one kept,
the first layout, took 4955 um2 for 1217 um2 of gate. Each layout was drawn,
checked by DRC and LVS and measured. The printouts of the first layouts left out the thick-oxide
marker's 0.26 um beyond the rings of the NMOS rows, which the later
printouts include.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Layout
     - Floorplan printout
     - Drawn bounding box
   * - Rows in three regions (AVDD well, substrate, DVDD well), a channel of
       met1 spines left of them, the membrane in one column over the
       channel, first sizing
     - 6843 um2
     - 6863 um2
   * - Met3 jumpers in place of the channel, tracks cut at their last
       riser, the refractory PMOS devices in a second AVDD well beside the
       logic row, both capacitors over the logic row (E1), first sizing
     - 7094 um2
     - 7118 um2
   * - As above with the sizing of E1, the tails in two rows and the
       sources merged into the mirror and load rows (the first layout)
     - 7132 um2
     - 7132 um2
   * - As above with the DVDD row right of the timer row instead of under
       it. The jumpers of SPIKE and RESETB then had to cross the membrane's
       plate, and LVS found the short, so this layout was not kept.
     - 6424 um2
     - not kept
   * - The denser row drawer below on the same devices, MKD moved to the
       pairs row and MKS7 to the leak stack
     - 6411 um2
     - 6411 um2
   * - The re-sized devices (S6 to S8) in the same regions: MKD beside the
       bias copies, MNK1 to MNK4 in the leak stack row, MTR and MDP as
       12F devices in the timer row
     - 6207 um2
     - 6207 um2
   * - Tracks over the devices, the rows as before
     - 5662 um2
     - not drawn
   * - Tracks over the devices, with MB, MTR and MDP (0.5 um fingers) and
       the bare MNB1 and MNB2 moved to the right end of their rows, and
       the jumpers placed from the left in the order of their first row.
       FIRE's jumper could only pass right of the leak chain, and its
       track in the logic row ran 38 um under the membrane, so the pulse
       width rose to 840 ns and this layout was not kept.
     - 5527 um2
     - not kept
   * - As above with the longest jumpers placed first
     - 5527 um2
     - 5527 um2
   * - As above with a riser over every gate of a group whose gates are
       all on one net (M1 and M2, MBM1 and MBM2, MAS1 and MAS2), MO at
       the right end of the loads row, and the jumpers that must stay left
       of a bare device placed first (the layout kept)
     - 5442 um2
     - 5442 um2

The changes of the row drawer were measured one at a time on today's devices
by ``python3 -m benches.studies.row_density``, which draws the rows and
places them without routing. Each change is measured alone on the first
layout's rows and in turn, on top of the changes above it; the lanes are
measured alone on the joined rows, because the interleaved nets of the
first leak stack cannot share a lane. The first layout's rows take
4954.7 um2 for 1217.0 um2 of gate (24.6%).

.. list-table::
   :header-rows: 1
   :widths: 40 12 10 12 10 16

   * - Change
     - Rows alone (um2)
     - Share alone
     - Rows in turn (um2)
     - Share in turn
     - Gain in turn (um2, share of the whole gain)
   * - Neighbouring diffusions share a stripe of one width
     - 4753.3
     - 25.6%
     - 4753.3
     - 25.6%
     - 201.5 (21%)
   * - 1F stripes for digital, switch and hold devices
     - 4935.0
     - 24.7%
     - 4724.1
     - 25.8%
     - 29.1 (3%)
   * - A bar that crosses no other gate's end cap keeps only licon.9
       between its contacts and the diffusion
     - 4941.3
     - 24.6%
     - 4711.5
     - 25.8%
     - 12.6 (1%)
   * - Copies and series devices on one diffusion (loads, logic, timer
       inverters, leak stack), MKD beside the pairs
     - 4740.8
     - 25.7%
     - 4546.2
     - 26.8%
     - 165.3 (18%)
   * - Sources on a rail rise to the ring, whose track is dropped except
       in the loads, timer and logic rows
     - 4806.5
     - 25.3%
     - 4381.6
     - 27.8%
     - 164.6 (17%)
   * - L1 to L6 of the leak stack on met1 lanes, three nets to a lane
     - 4630.5 (against 4740.8)
     - 26.3%
     - 4280.9
     - 28.4%
     - 100.6 (11%)
   * - Tracks 40 nm from the bars, the ring 100 nm from the tracks
     - 4653.9
     - 26.2%
     - 4013.2
     - 30.3%
     - 267.8 (28%)

Fingers of 4 um gain nothing on today's devices: every device whose width an
even count of 4 um fingers makes has them already. Other local nets were
tried on lanes and left on tracks. SIN and SOUT of the membrane mirror
interleave with each other and with the AVDD sources between them, so
lanes on both sides and an AVDD track would take more height than their
two tracks.

The whole gain is 941.6 um2 of rows, and the drawn box fell from 7132 um2 to
6411 um2. The study keeps the devices of that sizing in
``benches/studies/row_density_sizing.json``, so its figures stay as they
were after the re-sizing. The re-sized devices (A1, A4, S6 to S8) halved
the gate, and the box fell to 6207 um2, which still misses 3000 um2 by 2.1
times. The well margins, the gaps between regions and the rows of unequal
length take 3007.6 um2.

Tracks over the devices
~~~~~~~~~~~~~~~~~~~~~~~

A row's nets now run on met2 over its own devices where they fit (sanecells,
Tracks over the devices), measured alone on the re-sized devices. The
figures come from ``python3 -m benches.studies.over_devices``, which draws
the rows of the devices of that step with and without tracks over the
devices and places them as the layout does. The study keeps those devices in
``benches/studies/over_devices_sizing.json`` and the rows of that step in its
own table, so its figures stay as they were after the re-sizing below. A row's channel is the height
that its tracks and lanes outside the devices add to it, times its width.
The last two rows of the table come from ``signoff run
signoff/neuron.toml`` after ``make extract``, on a clean clone of 184e6ff,
on the layout of 8b4d382 and on the layout kept.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - Every track in a channel (184e6ff)
     - Over the devices, rows as before
     - Narrow and bare devices at the right end
     - Risers over groups on one gate net (kept)
   * - Channels (um2)
     - 947.0
     - 664.1
     - 561.9
     - 492.9
   * - Rows (um2)
     - 3199.7
     - 2916.8
     - 2814.7
     - 2745.7
   * - Gate share of the rows
     - 18.3%
     - 20.1%
     - 20.9%
     - 21.4%
   * - Bounding box (um2)
     - 6207.3
     - 5662.3
     - 5527.3
     - 5442.1
   * - Wiring capacitance, ``neuron.wiring_fF``
     - 798.9 fF
     - not drawn
     - 752.9 fF
     - 741.8 fF
   * - Spike pulse width at worst (ss, -40 C)
     - 746.2 ns
     - not drawn
     - 730.3 ns
     - 775.6 ns

The risers over the groups cost 45 ns of pulse width against the layout
before them, and the pulse stays 224 ns inside its 1000 ns limit. The rows
miss the 2500 um2 that the step aimed at, and 2745.7 um2 is the best
reached. The 492.9 um2 of channels left fall in three groups that no track
can leave under the rules above:

- 242.8 um2 in the leak chain's rows (leak PMOS, leak stack and the LK and
  IBIAS tracks of the bias row). Its diode and copies are bare, because
  MKR and MKP differ in finger width and the other two pairs lie in two
  rows, so equal metal over their halves needs no track over them at all.
- 81.5 um2 in the loads and pairs rows, which hold the gate nets of the
  groups whose halves have two gate nets (P1 and P2 of MAD1 and MAD2, VMEM
  and VTH of the preamplifier pair, P1 and P2 of the second-stage pair)
  and the AVDD track that MO's 1 um fingers leave no slot for.
- 168.7 um2 in the logic and timer rows, whose 0.5 um fingers hold one
  track each.

With every channel gone, the rows would still take 2252.8 um2, so the
target needs all of the leak chain's channels and more. The levers left
are equal track counts over both rows of the MNB and MKD groups, and wider
fingers in the logic and timer rows and in MKP1 to MKP4, which is the
re-sizing with the drawn rows as the cost. The re-packing (A3) then takes
the margins and gaps, and cell_area stays in ``signoff/pending`` with its
figure.

Re-sizing with the drawn rows as the cost
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make sizing`` now searches the sizes with the row drawer in the loop
(sanecells, Neuron hand sizing). It draws the rows of every candidate of its
knob table, orders them by row area, then by finger count, and checks the
budgets at every corner from the least row area up, until one meets them
all. The leak divider of a candidate is run at the seven corners when the
check first reaches it. The run of the kept layout drew 784 candidates,
checked 20 and ran 16 dividers, and took 2 min 38 s on two cores with
``SIZING_JOBS=2``, the kit fits built already. The figures before come from the layout kept in Tracks
over the devices, at cbcee7a; those after from ``make sizing``, ``make
neuron``, ``make extract`` and ``signoff run signoff/neuron.toml`` on the
layout kept here.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Before (cbcee7a)
     - After
   * - Devices, fingers and summed channel length
     - 51, 144, 302.5 um
     - 49, 126, 254.5 um
   * - Leak block (MNK, MKR, MKP, MKD, MKS)
     - 34 fingers, 108 um, 192 um2 of gate
     - 28 fingers, 88 um, 146 um2 of gate
   * - MB, MTR and MDP
     - 8 fingers, 48 um
     - 6 fingers, 36 um
   * - Gate of the neuron
     - 587.0 um2
     - 525.0 um2
   * - Rows in the floorplan printout
     - 2745.7 um2 (21.4% gate)
     - 2398.2 um2 (21.9% gate)
   * - Bounding box
     - 5442.1 um2 (80.39 x 67.70 um)
     - 4641.0 um2 (68.34 x 67.91 um)
   * - Wiring capacitance, ``neuron.wiring_fF``
     - 741.8 fF
     - 635.5 fF
   * - Spike pulse width at worst
     - 775.6 ns (ss, -40 C)
     - 788.0 ns (ff, -40 C)
   * - rate_linearity at worst
     - 1.79% (ss, 125 C)
     - 1.81% (ss, 125 C)

The search kept the tails MAT, MBT and MOL as four 3 um fingers, MTR as two
1 um fingers (MDP stays two of 0.5 um), the cascodes MC1 and MC2 as two 4 um
fingers, and a leak chain of MNK1 to MNK4 as before, MKR of two 2 um
fingers, MKP1 to MKP3 of two 0.5 um fingers each, MKD of six 4 um fingers
and MKS1 to MKS3 of two 2 um fingers each. MNK1 to MNK4 moved to the bias
row beside MNB1 and MNB2, the other half of their group, and MKD to the leak
stack row beside MKS1 to MKS3. The rows miss the 2000 um2 that the step
aimed at, and 2398.2 um2 is the best reached. Each layout tried is below, in
order. Its rows come from the sizing's row estimate (``make sizing``, or
``make neuron`` where it was drawn) on that version of the knob table and the
regions, which was not kept; the estimates of the first rows were taken
before every device was held to two fingers. The leak currents, the
refractory time and the preamplifier gain given for the layouts not kept are
the sizing's own budgets and leak divider runs on those versions.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Layout
     - Rows (um2)
     - Kept
   * - Single-finger stack members, one-finger MB, MDP, MNP and MNC, 4 um
       NMOS fingers, MKR in the membrane mirror row and MB in the leak PMOS
       row. Routing refused it: the CBIAS jumper had to pass right of the
       loads' centroids, so the mirror row's CBIAS track would run over the
       bare MKR. MKR at the left end of that row pushes every track of the
       row into its channel (2134.4 um2). It also breaks the talk's
       two-finger rule (S9).
     - 1987.1 (estimate)
     - no
   * - The same with MKR in the leak PMOS row as 4 x 1 um fingers, a
       unit of its 1 um copies. The divider then keeps its W/L ratio and
       reads 0.096 nA at 3 sigma low (tt), a fourth of the 4 um diode's:
       the PMOS step's gain over its ratio comes from the width bins of
       the kit's models (S6).
     - 2100.6
     - no
   * - The PMOS step at 4F. The divider spread two to one over the corners
       (0.27 nA at ss, -40 C to 0.54 nA at ff, 125 C with a 4F step of
       two 4 um fingers over four single 2 um fingers), so no nominal fits
       between the floor and the ceiling.
     - under 2100 (estimates)
     - no
   * - Preamplifier and second-stage loads of 4 um fingers (MAS1 and MAS2
       of four). The taller loads row takes back what the shorter one
       gains, and the preamplifier gain falls from 3.5 to 2.6.
     - 11 less
     - no
   * - MTR and MDP copying the 4F diode MPB with 4 um fingers. The
       16 um drain puts 5 fF more on TIMER, and the refractory time read
       306 ns at tt against 300 ns.
     - refused by the budget
     - no
   * - Even finger counts throughout, MNK in the leak stack row, MKD
       beside it. That row grew to 87.9 um, and the box to 5922.1 um2.
     - 2455.0
     - no
   * - As above with MKD in the bias row
     - 2509.3
     - no
   * - As above with MNK1 to MNK4 in the bias row and MKD in the leak
       stack row (the layout kept)
     - 2398.2
     - yes

The leak's floor, ceiling and sigma of the kept chain, as ``make sizing``
printed them: 0.283 nA at 3 sigma low (ss, -40 C) against 0.25 nA, a whole
sink of 0.479 nA (ff, -40 C) against 0.5 nA, and a sigma of 10.2% at worst
(ff, -40 C). At ss and -40 C, where the floor is nearest, it allows 12.8%
against the 10.0% there. The Monte Carlo test of ``tests/test_sizing_second.py``
at ff and -40 C (200 samples, seed 11) read 8.18% against 10.22% by hand, and
its sink test at ff and 125 C 0.4620 nA against 0.4617 nA. The divider's corner spread
leaves little room: a chain with a narrower copy or fewer members than
these either read over 0.5 nA at -40 C or under 0.25 nA at 3 sigma.

What holds the rows above 2000 um2 is the two-finger rule on the stacks.
Every member of a stack keeps two fingers, so a divider by the square of
its series count takes twice that count in fingers, and the inner nets of
the members run on met1 lanes. The 12F PMOS step alone takes 8 fingers and
48 um of channel length. The channels left (421.4 um2) are in the logic and
timer rows (146.1 um2), the leak chain's rows (193.9 um2) and the loads and
pairs (81.5 um2). The re-packing (A3) takes the margins and gaps next, and
cell_area stays in ``signoff/pending`` with its figure.

Leakage studies
---------------

The decks of case C2 are in ``benches/studies``. ``switch_leakage.sp`` holds
off switches of the kit's nfet_g5v0d10v5 (two 0.42 um fingers at 0.5 um,
gate, source and body at VSS) with each drain at a fixed voltage. It models
the switch alone, which is an upper bound at 2.3 V because in the synapse a
shared cascode keeps OUT off the switch drains. ``branch_leakage.sp`` models
the planned branch array: unit devices of two 12 um fingers at 2 um mirrored
from 6.25 nA, a weight switch in series with each, and one cascode of two
6 um fingers at 1 um with its gate at 1.0 V from an ideal source, because the
synapse has no cascode bias yet. The unit devices stay on at their mirror
bias, so they do not block the switch current, and the cascode holds the
shared node near 0.58 V at code 0. The branch array therefore reads close to
the switch-alone array at 0.5 V (5.42 nA against 5.36 nA at ff and 125 C).

Off current of the switches alone in ``switch_leakage.sp``, in pA, drain at
2.3 V unless stated:

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 14

   * - Switches
     - tt, 27 C
     - ff, 27 C
     - tt, 125 C
     - ff, 125 C
     - ff, 125 C, drain 0.5 V
   * - One switch
     - 5.68
     - 17.7
     - 444
     - 1090
     - 398
   * - Four switches
     - 22.7
     - 70.7
     - 1780
     - 4360
     - 1590
   * - Array 1:2:4:8 (15 units)
     - 85.1
     - 229
     - 6660
     - 14700
     - 5360
   * - Two switches in series
     - 0.944
     - 2.80
     - 112
     - 240
     - 179
   * - Array 1:2:4:8, two in series
     - 14.2
     - 36.3
     - 1680
     - 3250
     - 2430
   * - One switch, L = 1 um
     - 0.384
     - 0.825
     - 51.1
     - 89.4
     - 76.8
   * - One switch, L = 2 um
     - 0.0756
     - 0.174
     - 20.6
     - 31.7
     - 30.7
   * - Array 1:2:4:8, L = 2 um
     - 1.13
     - 2.23
     - 308
     - 439
     - 425

Each weight switch of an array is one device of 2, 4, 8 or 16 fingers. The
kit scales its corner threshold shift with the total width, so at ff an array
reads 10% to 13% under 15 times the single switch.

Code-0 OUT current of the branch array in ``branch_leakage.sp``, in pA:

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11

   * - Branches
     - tt, 27 C
     - ff, 27 C
     - tt, 125 C
     - ff, 125 C
   * - One switch per branch, OUT at 2.3 V
     - 30.9
     - 79.5
     - 2610
     - 5420
   * - One switch per branch, OUT at 0.5 V
     - 28.3
     - 73.2
     - 2410
     - 5040
   * - Two switches per branch, OUT at 2.3 V
     - 11.2
     - 28.5
     - 1100
     - 2290

At code 15 the same deck gives 92.5 nA at tt and 27 C with OUT at 2.3 V,
close to the 93.75 nA that IREF sets, so the branches are biased as intended.
With OUT at 2.8 V the code-0 figures rise by less than 0.2%.

Note that the single switch is close in size to the neuron's reset switch
(W/L of 2 at most). Its 398 pA at 0.5 V and 1.09 nA at 2.3 V at ff and
125 C are far above the 50 pA for W/L = 1 on which the leakage budget of R4
rests, so the hand sizing takes its off-state currents from the kit models at
every corner.

Running the studies
-------------------

You can run a study at any list of corners and temperatures, for example::

   benches/studies/run.sh benches/studies/switch_leakage.sp tt:27 ff:125

The script fills the PDK path, the corner and the temperature into a copy of
the deck in a new temporary folder, copies the PDK's ``spinit`` there as
``.spiceinit``, runs ``ngspice -b`` on one thread and prints every figure as
``name = value``. Each run takes about 10 s, most of it loading the models.
The decks set gmin to 1e-18 S, because the default 1 pS across each junction
would add 2.3 pA at 2.3 V and hide the long-switch figures.
