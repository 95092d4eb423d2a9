Primitives
==========

Every primitive is a Tcl generator in poclay/ that Magic runs. It takes a dict of parameters, merges its defaults, checks each value against its range and the 5 nm grid, and stops with an error naming the parameter before anything is drawn. The generator then builds a placement (devices, rectangles and port labels, in um) in plain Tcl. The same placement is painted in Magic and written as GDS, and it is also written as the SPICE subcircuit that LVS compares against. A script in cells/ fixes the parameters of each signed-off cell, and ``make`` runs it through flow/build_cell.tcl.

cc_pair
-------

cc_pair is the gain stage's input pair: two sg13_lv_nmos devices, A and B, split into units of ``nf`` fingers and placed in one row as ABBA (ABBAABBA for four units per device), with a dummy unit at each end. Each unit is one instance of Magic's sg13_lv_nmos generator with its gate contacts on top. A unit's even contact strips are sources and its odd strips are drains, so a two-finger unit has its drain in the middle.

Routing is mirror-symmetric about the row's centre line. The gate pads of a unit are joined by a Metal1 bar, and one Metal1 riser takes them up to a Metal2 gate track (G1 below G2). Every contact strip runs down in Metal1 to its own Metal2 track. The source track is closest to the devices and 2 um wide, because source resistance that differs between A and B turns straight into offset. Below it lie the drain tracks D1 and D2, 1 um wide. Each via is one column of cuts along the overlap of strip and track, held 0.05 um inside the track edges. Each track is labelled at the centre line, so every unit of one device sees the same wiring back to its port.

The dummies have gate, drain and source tied to VSS, with their strips and gate riser running to the ring. A substrate tap ring (tap diffusion, a contact row and Metal1, 0.6 um wide) surrounds the cell at ``ring_space`` from the tracks and dummies, and carries the VSS label. This ring is drawn by a small helper until the guard_ring primitive replaces it.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - D1, D2
     - Metal2
     - drains of A and B
   * - G1, G2
     - Metal2
     - gates of A and B
   * - S
     - Metal2
     - common source (tail)
   * - VSS
     - Metal1
     - substrate ring and dummies

.. list-table:: Parameters
   :header-rows: 1

   * - Name
     - Range
     - Default
     - Meaning
   * - w
     - 1 to 10 um, 10 nm grid
     - 5
     - width of one finger
   * - l
     - 0.13 to 2 um, 10 nm grid
     - 0.13
     - gate length
   * - nf
     - 2 to 8, even
     - 2
     - fingers per unit
   * - units
     - 2 to 8, even
     - 2
     - units per device
   * - ring_space
     - 0.5 to 5 um, 5 nm grid
     - 0.6
     - space from the content to the ring

Device widths and lengths sit on a 10 nm grid because Magic's sg13g2 generators round them to it. A width of 3.335 um was drawn as 3.34 um, which failed LVS and left Metal1 notches where the routing expected the finer value. A device's total width is ``units · nf · w``. The netlist writes each unit as one line with ``w`` the unit's total and ``ng`` its fingers (Magic's ``w`` is per finger).

Signed-off cells
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - w, l, nf, units
     - Per device
     - Area
   * - cc_pair
     - 5, 0.13, 2, 2
     - 20 um at 0.13 um (4 fingers of 5 um)
     - 182.48 um2
   * - cc_pair_long
     - 2, 0.5, 2, 2
     - 8 um at 0.5 um (4 fingers of 2 um)
     - 197.47 um2

Offset bench
~~~~~~~~~~~~

benches/pair_dc.sp holds both cells. Both drains sit at VDD - 0.5 V, where the cascode source lies in the gain stage. A bench current source draws the tail current from S, and a servo moves the gate common mode until S sits at 0.23 V, the tail voltage that the stage's replica holds. The differential gate voltage is swept from -50 to +50 mV in 0.1 mV steps, and the offset is V(G1) - V(G2) where the two drain currents are equal, interpolated between points. cc_pair runs at the stage's density (1.65 mA in each 20 um device). cc_pair_long runs at 5 uA/um (40 uA per device), a density for bias circuits. The test bench.test plants 2 mV in series with G1 on the generated netlists and reads -2.00 mV, and 2 mV on G2 reads +2.00 mV, which fixes the sign.

Figures
~~~~~~~

These come from ``signoff run signoff/primitives.toml`` at commit ddcb0c8, on the RC-extracted netlists, in a clean clone under .ci/run.

.. list-table:: Systematic offset (pair_offset, limit 0.5 mV)
   :header-rows: 1

   * - Cell
     - tt
     - slow_hot
     - fast_cold
   * - cc_pair
     - 0.048 mV
     - 0.029 mV
     - 0.054 mV
   * - cc_pair_long
     - 0.0022 mV
     - 0.0021 mV
     - 0.0022 mV

.. list-table:: Offset sigma over 40 mismatch samples at tt (stretch rows)
   :header-rows: 1

   * - Cell
     - Simulated
     - A_VT estimate
   * - cc_pair
     - 3.62 mV
     - 3.42 mV
   * - cc_pair_long
     - 2.51 mV
     - 2.76 mV

The estimate is sqrt(2) · A_VT / sqrt(W·L) with A_VT = 3.9 mV·um from the model parameters, threshold mismatch only. Forty samples scatter a sigma by about 11 %, and both results lie within that of the estimate.

The servo's gate common mode in the same run gives the pair's VGS at the tail voltage of 0.23 V. For cc_pair at the stage's density (82.5 uA/um) it is 0.79 V at tt, 0.85 V at slow_hot and 0.75 V at fast_cold. At slow_hot the gates then sit at 1.077 V, at the 1.08 V supply and 0.5 V above the drains, so the pair works at the edge of saturation. The gain stage's sizing must therefore run the input pair at a lower density than this starting point (project:sizing:gain_stage carries the note). cc_pair_long at 5 uA/um needs 0.39 to 0.46 V.
