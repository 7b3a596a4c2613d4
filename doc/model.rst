Behavioural model
=================

The behavioural model stands in for the transistors where a record is too long for the extracted core, such as compression sweeps, two-tone runs and the single-branch case. Each branch is one Verilog-A two-port, ``ba24_branch`` in ``model/branch.va``, and two of them are joined through the schematic hybrids in ``netlist/ba24_model.sp``. The parameters are fitted at the corner being simulated, from block runs on the extracted core, so the model follows the corner, the layout and the tanks without any typed-in number.

Branch
------

A branch has an input tank, an interstage tank, an output tank and a feedback element between input and output. Each tank is a parallel G, C and L to VSS. The input voltage drives the interstage node through a conductance of 1/r_mid, so the interstage gain is -1 at resonance. The output current is i_max tanh(gm V(mid) / i_max), so gm sets the small-signal transconductance and i_max the compression. Inductor currents are held as the potentials of internal nodes, because OpenVAF compiles continuous-time Verilog-A only.

The interstage node stands for the physical cascade of two stages. It gives the forward admittance its phase and its slope across the band, and the limit sits on the second stage, which compresses first.

With ``enable`` at 0 the transconductance and the feedback are zero, and the tanks take their ``_off`` values, which are fitted to the admittances that the transistors show with that branch's enable low.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Meaning
   * - ``enable``
     -
     - 1 on, 0 off (instance parameter)
   * - ``g_in``, ``c_in``, ``l_in``
     - S, F, H
     - input tank, enabled
   * - ``g_out``, ``c_out``, ``l_out``
     - S, F, H
     - output tank, enabled
   * - ``g_in_off`` ... ``l_out_off``
     - S, F, H
     - both tanks, disabled
   * - ``r_mid``, ``c_mid``, ``l_mid``
     - ohm, F, H
     - interstage tank (r_mid stays at 100 ohm)
   * - ``gm``
     - S
     - transconductance of the second stage
   * - ``i_max``
     - A
     - current limit of the tanh
   * - ``g_fb``, ``c_fb``
     - S, F
     - feedback from output to input

Fit
---

``python3 -m goodmatch.model fit`` and the ``model`` bench run three decks at the current corner:

- A four-port sp run of the core with both branches between 50-ohm ports, repeated with ENA low and with ENB low. Each enable is pulled low through its 1 kohm driver, as in the P1dB benches with one enable low.
- A drive sweep of branch A at 24.125 GHz, with branch B terminated in 50 ohm. The available input power steps from -44 to -23 dBm in 3 dB steps of 1 ns each.
- The whole amplifier on the transistors, for the comparison only.

Each branch's Y-parameters come from the S-parameters of its own two ports with the other two terminated. The block runs tie the core's VSS to the port ground, because the model's top level adds the benches' common ground under the hybrids and both branches together. The feedback is -y12 at 24.125 GHz. The tanks are fitted to y11 + y12 and y22 + y12 and the transfer to y21 - y12, exactly at 24.125 GHz, with their slopes from a least-squares fit over 24.0 to 24.25 GHz. i_max is then fitted so that the model's gain compression, found by describing function, best matches the measured compression of every step. The same i_max is used for both branches.

The fit writes ``model/fit.param`` in the run folder, with one ``.param`` line for each parameter (``a_gm``, ``b_c_in_off`` and so on, and ``model_i_max``).

Using it in a deck
------------------

Build the model with ``make model``, which writes ``build/model/branch.osdi``. A command bench that lists the cells core and hybrid can then use the model as follows:

.. code-block:: python

   from goodmatch import model

   parameters = model.fit_corner()
   work = parameters.parent
   model.write_spiceinit(work)
   includes = model.include_lines(header, netlist, parameters)

The include lines bring in the corner, the cells, the parameter file, the inductor and ``netlist/ba24_model.sp``. Add ``.include benches/ground.inc`` for the common ground and place the model as ``xdut rfin rfout vss ba24_model`` (``ena=0`` or ``enb=0`` disables a branch). Run ngspice in batch mode in the folder that holds the ``.spiceinit``. Note that ``netlist/ba24.sp`` must not be included in the same deck, because both top levels read ``netlist/hybrids.sp``.

Results
-------

The figures below come from the model bench at each corner in the run ``signoff run signoff/ba24.toml`` that ``.ci/run`` made on a fresh clone of this design, on the extracted core with the wire estimate in the block runs. S21 is taken at 24.125 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21, transistors
     - S21, model
     - Error
     - Drop with one branch off, model
     - Drop with one branch off, transistors
     - Compression at the top step
     - Compression fit error
   * - typ
     - 24.99 dB
     - 24.53 dB
     - 0.46 dB
     - 6.43 dB
     - 6.75 dB
     - 2.12 dB
     - 0.064 dB
   * - slow_hot
     - 19.75 dB
     - 19.67 dB
     - 0.076 dB
     - 6.26 dB
     - 6.36 dB
     - 1.13 dB
     - 0.015 dB
   * - slow_cold
     - 23.63 dB
     - 23.44 dB
     - 0.19 dB
     - 6.16 dB
     - 6.33 dB
     - 2.21 dB
     - 0.030 dB
   * - fast_cold
     - 29.38 dB
     - 28.64 dB
     - 0.74 dB
     - 6.64 dB
     - 7.07 dB
     - 3.54 dB
     - 0.23 dB

On the released core, before the wire estimate, the error was 0.017 to 0.047 dB at the four corners (commit f8d9f6f). With the estimate of the tape-out repairs in the block runs it was 0.10 to 0.68 dB, and with the estimate from the drawn nets it is 0.076 to 0.74 dB, the most at fast_cold. The cause was not looked into.

The drop with one branch off is the worse of ENA low and ENB low. In the run at f8d9f6f the drive sweep took 67 to 98 s a corner, and the sp runs, which run beside it two at a time, and the model run took 10 s or less each.

Limits of the model
-------------------

The tanks fit the band from 24.0 to 24.25 GHz, so the model says nothing about stability or gain out of band. It has no supply, bias or noise, and the enables are parameters, so it does not show the bias settling after an enable edge. The limit is fitted on the fundamental of branch A alone, and harmonics are only as accurate as the tanks' filtering makes them.
