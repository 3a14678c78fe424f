Design review
=============

Cases found by a second reading of the plan and the specification. Each was run as the shortest simulation that could show it, where the part exists; the table gives the result and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1
     - An inverted or ignored POL decode passes every row, because no bench judges the irradiation bias; the sensors are then irradiated with the wrong gate field.
     - high
     - Not built yet: the mode switches and the clocked vo bench do not exist. The clocked vo bench must measure G12, G34, VX, VR, D2 and D4 against NWS in each irradiation phase and fail unless gate minus NWS is -VDD for POL = 0 and +VDD for POL = 1, with the ties at NWS.
     - pending row vth_extractor:spec:vo_error/clocked (step 3)
   * - 2
     - Dosed sensors (delvto -0.4 V) are never started, clocked or run at 3.0 V; a sink that needs more headroom at G34 passes the fresh-sensor benches.
     - medium
     - Static part held: with a 0.4 V threshold shift on all four sensors at 3.0 V the static .op of the schematic starts and VO moves by 0.402 V at ss, -40 C (G34 at 1.09 V, the J sink's cascode keeps 0.44 V) and by 0.402 V at tt, 27 C, 3.3 V; at sf, -40 C, 3.0 V G34 sits at 1.06 V. The clocked start from gates at VDD and the track bench at 3.0 V are not built.
     - run by a scratch deck on cells/sbcs.spice with a 0.4 V gate shift standing in for delvto (not committed); clocked part pending with spec:startup and spec:vo_track
   * - 3
     - VG is a loop node driven by about N*I, and no load is stated; a 10 Mohm probe or a 200 pF reader moves VO.
     - medium
     - The largest DC load at VG is set at 1 nA either way: at tt, 27 C it moves VO by 0.22 mV (5 nA would move it 1.3 mV). The vo bench loads VG with 1 nA sunk and then sourced and judges the worse. The largest capacitance at VG is stated with the clocked benches, where it sets the settling within the 1 ms phase.
     - vo bench (benches/vo.sp) in every signoff run; capacitance pending with spec:startup (step 3)
