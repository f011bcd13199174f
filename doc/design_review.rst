Design review
=============

The plan was reviewed before the circuits were designed, and again after a check of the unit transconductor on the kit. Each row is a case that broke the plan, what we changed, and the bench or row that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 30 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - MIM section capacitors with a bias whose Gm follows 1/R move f0 from -23% (slow_hot) to +35% (fast_cold). Ideal sections then give 28.7 dB of gain and 31.9 dB of 2 MHz rejection at fast_cold.
     - gain_high and reject_2mhz fail
     - Section capacitors are pfet_01v8_lvt devices in inversion, whose capacitance the kit holds over process. The low-pass keeps cap_mim_m3_1.
     - ac bench (f0_khz, reject_2mhz_db) and chain at every corner
   * - R2
     - A unit of 6 uA steers most of its current at section B's 127 mV swing, so Gm compresses by 4% to 9%, k rises, f0 falls and a model from small-signal runs misses it.
     - model agreement and full scale out of reach
     - Units of 12 uA or more; full scale of 1 mV (high range) and 5 mV (low range).
     - section bench, row gm_compression
   * - R3
     - Up to fourteen outputs load a section node. Their conductance adds to gm2 and lowers Q and k; below Gm r_o of about 17 the 2 MHz row fails at fast_cold.
     - reject_2mhz and gain_high fail with plain loads
     - Cascoded NMOS loads and a long pair; vcm at 0.26 vdda to leave the cascode room. The gm bench prints each cell's output resistance.
     - ac bench, rows q_a and q_b (at least 0.9)
   * - R4
     - The kit's 1.8 V devices keep their intrinsic capacitance over process, so f0 follows the bias resistor alone, from -15% to +20%.
     - margins thinner than first stated
     - f0 centred near 194 kHz at tt. The oxide spread of silicon (about 4%) is not simulated by the kit.
     - ac bench prints f0_khz at every corner
   * - R5
     - Every cell on a section node closes its own common-mode loop, so the loops add. A bench that opens one cell's loop while the others stay closed measures a loop that never crosses 0 dB.
     - cmfb_stability mis-measured
     - The common-mode loop of each node is taken as a whole, from the node's response to the cells' shared vcm reference (T = H/(1 - H)). The sinks that the loop drives are small, so its own pole sits high.
     - stability bench, row cmfb_stability (worst of four nodes)
   * - R6
     - A sequencer that keeps its count when enable falls raises ready at once on the next wake-up, long before the output settles; with the clock stopped en never fell.
     - ready false, power-down lost
     - A low enable clears the sequencer at once without the clock; its rise passes two flip-flops.
     - sequencer bench, row sequencer_bench (two wake-ups, enable dropped at counts 3, 30, 79 and 80 and at seven points of the search, short pulses, rst_n in mid-count, the clock stopped low and high); chain bench (ready_margin_us)
   * - R7
     - A range change while ready is high left ready high while the output moves by 20 dB.
     - ready false
     - A range change drops ready, raises lpf_rst for eight cycles and restarts the count.
     - sequencer bench, row sequencer_bench (range changes with ready up and in mid-count, ready held to the model's settled output); logic probe bench
   * - R8
     - The noise budget left out section A's own three units and one of the two modulator switches.
     - margin thinner than stated
     - Budget restated; the stretch row of 25 nV/rtHz stays open.
     - noise bench at tt and slow_hot
   * - R9
     - At DC, section B's CL node carries gm1/gm3 times the DC at the section's input. With 2% load mismatch in section A's units, a 3 sigma part puts some 170 mV there, beside the signal. The gain row runs without mismatch and the offset row sees this offset chopped away.
     - gain and phase wrong in some parts, unseen by every row
     - Units with loads of large area at high overdrive, and section B's gyrator scaled so that gm1/gm3 is 5.
     - offset bench prints the high-range gain of each of its 30 samples, row gain_samples
   * - R10
     - ready stayed high for 10 to 15 us after a range request, so a read right after it sees the old range's output.
     - ready false after a range request
     - ready falls at once, without the clock, while range_request differs from range, and its register is cleared one edge before range changes.
     - sequencer bench, row sequencer_bench (ready read just after the request and after every edge of the change); logic probe bench (ready_drop_ns); flow bench (set_max_delay of 5 ns from range_request to ready, timed at the slow corner)
   * - R11
     - The outputs had no stated load, so the low-pass could be simulated nearly unloaded. An ADC input or shared line of 20 pF cuts the OTA's margin.
     - lpf_stability passes on an unrepresentative bench
     - Each output drives up to 20 pF to vss and 500 kOhm to vcm in the chain, stability and offset benches, and stability also runs with no load.
     - rows lpf_stability (worse of both) and lpf_stability_unloaded
   * - R12
     - The unit's Gm compression at 127 mV stayed above 1% at 15 uS and 6 uA a side, its output resistance and offset missed the plan, and its tail left no margin at slow_cold.
     - the compression row fails
     - gm2 and gm4 of section B are each two gm_wide cells; longer loads and pair; the cascode gate comes from a branch inside each cell that tracks the loads; the pair's wells are tied to their sources.
     - section bench (row gm_compression; the saturation margin of every tail mirror at vcm + 0.1 V at slow_cold, gm_in's included), gm bench (margins, output resistance); still missed at slow_cold, listed in signoff/pending with three recorded attempts
   * - R13
     - At slow_cold and 1.62 V, section B's CL node with signal and 3 sigma DC left the lvt pairs' tails out of saturation. At a low-range full scale of 10 mV, section A's units carried 127 mV.
     - section B's gain and phase move in some parts; low range misses its full scale
     - Section B's gyrator scaled (CL = 2C, gm3 = 2 gm4); low-range full scale of 5 mV, measured with section B clipping.
     - section bench at every corner with 6 mV of DC at section B's input, printing the compression and each tail's margin (from replica cells at the section's own DC, since the extracted section keeps only its labelled nets); row gain_low

Calibration of the centre frequency
-----------------------------------

The plan to tune both sections to the chopping clock was reviewed the same way before it was built. The first idea, one replica cell for both sections, did not survive it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 30 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - One unit cell as the replica of both sections. Its own Gm error (about 3% at 1 sigma from the triode devices) lands on every section, and section B's gm4 is gm_wide, whose ratio to the unit moves by 8% over the crossings. A search that keeps a bit when the result is high truncates, and a quarter of parts would reach code 0 or 31 at the outer crossings.
     - f0 budget of 190 to 210 kHz and the code range fail
     - Each section calibrates itself on its own gm4 and CL node with its own comparator and code. The reference sits half a step low so the search rounds, and the banks keep a step to spare beyond the crossings.
     - ac bench (f0_a_khz, f0_b_khz and both codes at every corner, rows f0_a, f0_b and the code rows); offset bench with each sample's own search over the 30 samples (rows f0_samples, f0_a_samples, f0_b_samples, code_a_offset and code_b_offset); make crossings
   * - R15
     - The replica held at vcm during reset. vcm has a source of about 114 kOhm and already carries the low-pass reset, so it settles in 9 to 12 us, and each bank switched kicks it by up to 0.14 V.
     - wrong codes and the channel disturbed during the search
     - The held levels come from the tuner's own divider and buffers, switched by cal_en. A code under test is applied before the reset that precedes its first integration, and the first bit starts after a settle count.
     - chain bench (vcm_excursion_mv, codes, cal_us)
   * - R16
     - Offsets cancelled by swapping at mid-period. The swap can only come from the falling edge, so an offset integrates as Vos (2D - 1) and a 45/55 clock leaves about 9% of f0 error.
     - f0 budget
     - Two integrations from reset, each a whole period between rising edges, with -dV and +dV. The comparator stores the first and compares the second against it, so gm4's, the buffers' and its own offsets cancel and the duty does not enter.
     - ac bench at 45% and 55% duty, row f0_duty; tuner bench
   * - R17
     - A 400 kHz channel on the same banks. Section B's gm1 gates are 81% of section A's output node at C/2, against a code floor of about 0.75, so f0 is 4.4% low before any other error.
     - multi-frequency mode's f0 budget
     - Each channel calibrates against its own clock and checks each node's untrimmed share against the code range; a 400 kHz channel takes a gm1 built like gm_in.
     - not built yet (the multi-frequency mode is not part of this channel)
   * - R18
     - The fast low-pass phase settles to another value, because the demodulated harmonics load the section through the low-pass input four times harder in the fast phase.
     - the 200 us wake-up
     - The narrow phase gets the same load.
     - not built yet (the fast phase belongs to the 200 us wake-up)
   * - R19
     - The output node held through a divider tap and a switch. Its own gm2, gm3 (from the rising CL node) and gm1 drive current into it, so with 1 kOhm of source the held level is off by 1.5% to 9% by the end of an integration.
     - f0 budget
     - Each section has its own pair of low-impedance buffers, which hold its output through 61 Ohm switches, and the comparator senses the held node itself through its reference capacitor, so only the node's droop during an integration is an error.
     - chain bench (held_error_pct at every corner); tuner bench; ac bench (f0 at every corner). The buffers reach 983 Ohm at tt within the 30 uA of calibration current, not the 60 Ohm aimed at, and the held difference still sags by 9.9% over an integration (held_level_stiffness in signoff/pending), but the centres meet 190 to 210 kHz at the five corners
   * - R20
     - Tuner current added to the settled channel while it searches.
     - active current at tt
     - Comparators at 0.2 uA, vb follower at 0.12 uA, class-AB chains and input-level string at half current.
     - chain bench (search_ua, row search_current)
