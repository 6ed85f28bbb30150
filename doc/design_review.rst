Design review findings
======================

We keep here every finding of the reviews of the plan, with the fix that the design carries and the test or run that covers it. Findings R1 to R8 come from the first review, S1 and S2 from the second, and H1 to H3 from a transient of the extracted pixel kept outside the project. Where the part that covers a finding is not built yet, the last column names the open item in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - R1
     - After power-off VP stalls at one body-biased PMOS threshold, M17 stays partly on and the pixel draws nA at FF 85 C.
     - high
     - M18 pulls VP to VSS once PC is high.
     - ``make test`` (schematic against the device table, M18 VP PC VSS VSS). LVS of the layout in ``signoff run signoff/tfs_pixel.toml``. The schematic study "Standby prototype" (Latch set at SS -40 C) holds VP at 8 nV 1 us after ROWACK falls. Project row ``power_off_state`` (bench power_off) holds VP below 0.1 V 1 us after ROWACK falls on the R/C extraction at every corner, and the fault ``vp_pulldown_off`` (M18 gate on VSS) fails it. The standby bench, with the state checks of H3 in place of the samples at 1 ms and 10 ms, is open as ``tfs_pixel:spec:standby_ratio``.
   * - R2
     - The PC latch falls back when the column buffer restores COLREQB, and the pixel requests again.
     - high
     - M1 with M18 and M16 with M17 form a static latch.
     - The same schematic study holds PC at 1.79999 V 1 us after ROWACK falls at SS -40 C, with ROWREQB still high. Project row ``power_off_state`` checks PC, VP and ROWREQB 1 us after ROWACK falls at every corner, and the fault ``vp_pulldown_off`` fails it, with the latch fallen back at TT and SS -40 C. The handshake bench with its 1 pA and 10 nA runs is open as ``tfs_pixel:spec:ack_to_gate_off``.
   * - R3
     - The self-reset reference can stick with N near 0.1 V and 25 uA flowing, and the ratio still passes.
     - high
     - The reference's latch disables the feedback and pulls X low. The standby bench checks the state of both pixels.
     - The schematic study "Standby prototype" checks the state of its reference at every corner. tfs_pixel_gen1 and the standby bench are open under ``tfs_pixel:*`` and ``tfs_pixel:spec:standby_ratio``.
   * - R4
     - An event PMOS shrunk to a tenth cannot fail spike_spread or spike_monotonic.
     - high
     - spike_time rows bound the mean spike time at each corner to 10 % of the first signed-off nominal.
     - Open as ``unbuilt/tfs_pixel:spec:spike_time`` and ``unbuilt/tfs_pixel:fault:undersized_event_pmos``.
   * - R5
     - An implant spacing error drawn through the generator heals when Magic writes GDS.
     - high
     - ``[library].layout`` of ``signoff/tfs_pixel.toml`` points at the built GDS, so that a fault can damage it.
     - The configuration in this form passes drc in ``signoff run signoff/tfs_pixel.toml``. The fault itself is open as ``unbuilt/tfs_pixel:fault:cut_implant_spacing``.
   * - R6
     - A missing handshake voids the run instead of failing the row.
     - medium
     - Raw crossings go in may_fail, and the decks print a failing value.
     - The power-off bench lists its crossings in may_fail and keeps failing values when they are missing, which its state check reads as a failure (``make test``, the state check tests). Open with the handshake and sweep benches (``tfs_pixel:spec:ack_to_gate_off``, ``tfs_pixel:spec:spike_monotonic``).
   * - R7
     - The transfer cross-check without dark current misses by 30 times at FF 85 C and 1 pA.
     - medium
     - Compare against C*dV/(I + I_dark).
     - Open as ``unbuilt/tfs_pixel:crosscheck:transfer``.
   * - R8
     - At SS -40 C both pixels leak the same through PMOS GIDL, and the ratio is 1.
     - high
     - Stacked power gate, M15 and M17, and an n-well at VP for M2 and M6.
     - ``make test`` (stacks and bodies against the device table). LVS of the layout, where M2 and M6 extract with their body on VP. The schematic study "Standby prototype" (Results) gives ratios of 6.18 at TT, 12.3 at SS -40 C and 15.9 at FF 85 C with the sizes of S2. The standby bench is open as ``tfs_pixel:spec:standby_ratio``.

Second review
-------------

Each case was run as the shortest schematic simulation that could show it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - S1
     - A pixel that fires as ROWACK falls leaves its column low, and an unfired pixel of the next acknowledged row in that column powers off. Held: in the study "Two-row handshake" the unfired pixel powered off whenever the late pixel's X rose 2.4 ns to 4 ns before ROWACK fell (2 ns AER release), and 2.9 ns to 5 ns before (5 ns release).
     - high
     - The row AER rule of the tfs_pixel design note: the next ROWACK rises only after the last has fallen below 0.1 VDD and every COLREQB is above 0.9 VDD. With it the unfired pixel stayed on in every run of the same study. The late pixel may still send its event twice, which the periphery drops.
     - Project row ``unfired_pixel_kept`` in ``signoff/tfs_pixel.toml``, open as ``tfs_pixel:spec:unfired_pixel_kept`` until the two-row bench exists.
   * - S2
     - A short event PMOS in the reference leaks 0.3 nA at TT and flatters the standby ratio. Held: with M6 at 1/1 in both pixels and the plan's 0.84/0.5 power gate, the study "Standby prototype" gives a ratio of 1.75 at TT and 1.41 at SS -40 C.
     - high
     - M6 at 1/1 and M7 at 0.42/1 in both pixels, power gate at 0.6/3.5, M15 and M17 stacks at 0.42/3. The same study then gives 6.18, 12.3 and 15.9, and 5.54 to 6.75 over 40 mismatch samples at TT. tfs_pixel is laid out with these sizes.
     - Project row ``reference_standby`` in ``signoff/tfs_pixel.toml`` (the reference's standby current at most 100 pA), open as ``tfs_pixel:spec:reference_standby`` until tfs_pixel_gen1 and the standby bench exist.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - H1
     - The power-off edge stops a transient of the extracted pixel. Held: in the study "Power-off transient", trapezoidal integration with 10 ns steps and abstol 1e-18 stopped at TT 5 ns after ROWACK rose ("Timestep too small", node F), and every trapezoidal run left VP microvolts to millivolts off. The first R/C extraction had 5.3 and 7.7 milliohm resistors at the PC and X labels, which made its standby current 59 fA too high. The stops on the C-only netlist at TT and on the R/C netlist at FF 85 C with default options were not reproduced.
     - high
     - ``parasitics = "rc"``. Probe labels at the left end of their tracks. Every transient bench uses gear, gmin and abstol 1e-16, steps of at most 1 ns and 1 ns input edges through 200 ohm (tfs_pixel design note, Simulation set-up).
     - Project row ``power_off_state`` on the R/C extraction at every corner in ``signoff run signoff/tfs_pixel.toml``, where a stopped run fails the row. Project row ``wire_resistance`` (smallest wire resistor at least 0.25 ohm) in the same run, and the fault ``probe_labels_centred`` fails it. The study "Power-off transient" ran the same transient at abstol 1e-17 to the end at every corner.
   * - H2
     - A row request during global reset. Held: the power-off bench, started from standby with N at 0 V, pulls ROWREQB below VDD/2 82 ns to 102 ns after RST rises, for 13 ns to 17 ns, at all three corners.
     - medium
     - The row AER keeps every ROWACK low while RST is high and drops requests made before RST falls (tfs_pixel design note, Row AER rule). When RST falls the pixel is in its reset state at every corner.
     - Project row ``reset_state`` (PC low, VP and N above 0.9 VDD, both buses released as RST falls) in ``signoff run signoff/tfs_pixel.toml``. The spike bench must check the same state and is open as ``tfs_pixel:spec:spike_spread``.
   * - H3
     - Two standby samples a decade apart cannot agree at SS -40 C in a correct pixel.
     - medium
     - The standby figure is a DC operating point in the state that the handshake transient reached, with the state checked in both (tfs_pixel design note, Standby figure).
     - The study "Standby prototype" (Extracted tfs_pixel) gives the R/C-extracted standby current as an operating point with nodesets of the standby state, 0.0704 pA at TT, 0.0161 pA at SS -40 C and 2.864 pA at FF 85 C, with shifts of 2.1 % or less at ten times lower tolerances. The standby bench is open as ``tfs_pixel:spec:standby_ratio``.

