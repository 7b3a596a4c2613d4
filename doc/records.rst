Long records
============

Compression sweeps, two-tone intermodulation and the single-branch case take too long on the extracted core to run at every corner, so they run on the behavioural model. Each record fits the model at its corner from block runs on the extracted core (see the model's user guide), then simulates the model in transient or S-parameter analysis through the schematic hybrids. One transistor run at typ stands beside each record, so that you can see how far the model can be trusted there.

Running the records
-------------------

Each make target runs the model record at the four corners of the locked limits (typ, slow_hot, slow_cold and fast_cold) and then the transistor runs at typ, and writes what every command printed to ``doc/runs/``. A failed command is recorded with its exit status, and the next command still runs.

.. list-table::
   :header-rows: 1

   * - Target
     - Record
     - Model, every corner
     - Transistors, typ
   * - ``make compression``
     - ``doc/runs/compression.txt``
     - bench ``compression``: output against input and the 1 dB compression point
     - bench ``p1db`` of ``signoff/ba24.toml``
   * - ``make iip3``
     - ``doc/runs/iip3.txt``
     - bench ``iip3``: two-tone IIP3 and OIP3
     - bench ``two_tone`` at two levels, then ``python3 -m goodmatch.linearity sweep``
   * - ``make single-branch``
     - ``doc/runs/single_branch.txt``
     - bench ``single_branch``: gain, S11, S22 and compression with ENA low and with ENB low
     - benches ``sp`` and ``p1db_single`` of ``signoff/ba24.toml`` at 1.2 V with ``--at ena_level=0`` and with ``--at enb_level=0`` (the other level at 1)

The model benches are command benches of ``review/records.toml``, so ``signoff run signoff/ba24.toml`` never runs them. ``signoff sim review/records.toml compression --corner typ --samples 0`` runs one of them at one corner. ``python3 -m goodmatch.records tables FOLDER`` prints the sweep tables that such a run leaves in its run folders.

Compression
-----------

The available input power steps by 1 dB from -50 to -5 dBm at 24.125 GHz, and each step is held for 1 ns after 3 ns of settling, as in the transistor P1dB bench (which starts at -40 dBm). The input and output amplitudes are fitted at 24.125 GHz over the last 8 periods of each step, and the small-signal gain is that of the lowest step. The compression point is where the gain has fallen 1 dB below it, interpolated between steps.

Two-tone intercept
------------------

Two tones of equal available power are placed at 24.12 and 24.13 GHz. After 5 ns of settling, one whole beat period of 100 ns is kept at 40 points a period of 24.125 GHz. Both tones and every intermodulation product then complete whole cycles in the window, so their amplitudes are fitted jointly by least squares at their exact frequencies, with the fifth-order products and a DC term in the same fit. The fit uses the simulator's own time points, so nothing is interpolated.

OIP3 is the weaker output tone plus half its distance to the stronger third-order product, and IIP3 is OIP3 less the gain. The intercepts are read at the lowest level, and the third-order product must rise 3 dB per dB (within 0.3 dB) from there to the next level. Otherwise it is not a third-order product there, and the command exits with an error after printing its figures.

Single branch
-------------

With one enable low the model's branch keeps the tank admittances that the transistors show with that enable low, and its transconductance and feedback are zero. S21, S11 and S22 come from an sp run over 24.0 to 24.25 GHz (S21 at 24.125 GHz, S11 and S22 worst across the band), and compression from the stepped sweep above. Both branches on is run beside them, and the gain drop with each enable low is printed.

Results
-------

The figures below come from the records in ``doc/runs/``, made by ``make compression``, ``make iip3`` and ``make single-branch`` on the extracted core. ``make iip3`` ran at commit d9dac55. ``make compression`` ran again at de0d201, after the P1dB sweeps were made to start at -40 dBm, and ``make single-branch`` ran again on de0d201 with the present Makefile, whose transistor runs use the sp and p1db_single benches with one enable level at 0 and the supply held at 1.2 V. The model code is the same in all three, and the model's figures of the second runs equal those of the first. Model figures are those of the behavioural model fitted at each corner, and transistor figures are those of the extracted core with the lumped inductors and the schematic hybrids, at typ only. Gains and compression points are at 24.125 GHz.

Both branches on:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
     - Transistors, typ
   * - Small-signal gain, dB
     - 25.08
     - 19.70
     - 23.46
     - 30.28
     - 25.11
   * - Output P1dB, dBm
     - 2.35
     - 0.41
     - 0.66
     - 3.99
     - 2.26
   * - Input P1dB, dBm
     - -21.74
     - -18.29
     - -21.80
     - -25.29
     - -21.85
   * - IIP3, dBm
     - -12.69
     - -9.28
     - -12.79
     - -16.19
     - -13.14 (at -35 dBm a tone)
   * - OIP3, dBm
     - 12.34
     - 10.39
     - 10.62
     - 13.99
     - 11.84 (at -35 dBm a tone)
   * - IM3 slope at the reading, dB per dB
     - 2.96
     - 2.98
     - 2.95
     - 2.91
     - 2.67 (fails the check)

The model's intercepts are read at -40 dBm a tone. On the transistors IM3 is read at -35 dBm a tone, and it rises only 2.67 dB per dB from there to -30 dBm, so ``make iip3`` records that check as failed. Lower levels were tried with the same bench (``signoff sim review/records.toml two_tone --corner typ --at tone_dbm=-45,-30`` and ``--at tone_dbm=-40,-35``, not recorded). IM3 was -86.4, -66.5, -53.7 and -40.4 dBm at -45, -40, -35 and -30 dBm a tone, so it rose 3.99, 2.55 and 2.67 dB per dB between neighbouring levels. Below -35 dBm a tone the products lie within 10 to 20 dB of a skirt of spurious energy around the tones (-77 dBm at the fifth-order products at -40 dBm a tone, -85 dBm at -35 dBm a tone) that does not grow with the input. It stays with 30 ns of settling before the window, and its cause has not been found. At -30 dBm a tone the model and the transistors agree within 0.1 dB on IM3 (-40.48 and -40.41 dBm) and on IIP3 (-12.45 and -12.46 dBm).

One branch disabled:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
     - Transistors, typ
   * - S21 with ENA low, dB
     - 19.57
     - 13.55
     - 17.29
     - 25.36
     - 19.59
   * - S21 with ENB low, dB
     - 19.16
     - 14.26
     - 18.07
     - 24.07
     - 19.13
   * - Gain drop with ENA low, dB
     - 5.54
     - 6.23
     - 6.24
     - 4.91
     -
   * - Gain drop with ENB low, dB
     - 5.95
     - 5.51
     - 5.46
     - 6.21
     -
   * - S11 with ENA low, worst in band, dB
     - -16.03
     - -13.91
     - -14.38
     - -16.31
     - -15.87
   * - S22 with ENA low, worst in band, dB
     - -14.06
     - -15.23
     - -14.72
     - -14.71
     - -14.29
   * - S11 with ENB low, worst in band, dB
     - -14.91
     - -18.98
     - -19.23
     - -17.10
     - -14.93
   * - S22 with ENB low, worst in band, dB
     - -14.34
     - -14.16
     - -14.40
     - -12.13
     - -14.44
   * - Output P1dB with ENA low, dBm
     - -2.72
     - -5.22
     - -4.93
     - -0.85
     - -2.79
   * - Output P1dB with ENB low, dBm
     - -4.64
     - -5.77
     - -5.57
     - -3.56
     - -4.56 (earlier run)

The gain drop with one branch disabled is at most 6.24 dB on the model (ENA low at slow_cold), against the specification's stretch goal of 7 dB.

In the last ``make single-branch`` the transistor P1dB run with ENB low at typ stopped with 'timestep too small' at 33.995 ns, the last point of its sweep (-10 dBm input), and the record shows that failure. The transistor figure with ENB low in the table is from the earlier run of the same case at revision 1ffd431, made with a deck that stepped from -50 dBm and has since been folded into ``p1db_single``. The same case at 1.32 V runs to the end at every corner in CI (rows ``vc_peak_enb_low``).
