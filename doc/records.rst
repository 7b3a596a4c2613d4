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
     - benches ``sp_ena``, ``sp_enb``, ``p1db_ena`` and ``p1db_enb``

The model benches are command benches of ``review/records.toml``, so ``signoff run signoff/ba24.toml`` never runs them. ``signoff sim review/records.toml compression --corner typ --samples 0`` runs one of them at one corner. ``python3 -m goodmatch.records tables FOLDER`` prints the sweep tables that such a run leaves in its run folders.

Compression
-----------

The available input power steps by 1 dB from -50 to -5 dBm at 24.125 GHz, and each step is held for 1 ns after 3 ns of settling, as in the transistor P1dB bench. The input and output amplitudes are fitted at 24.125 GHz over the last 8 periods of each step, and the small-signal gain is that of the lowest step. The compression point is where the gain has fallen 1 dB below it, interpolated between steps.

Two-tone intercept
------------------

Two tones of equal available power are placed at 24.12 and 24.13 GHz. After 5 ns of settling, one whole beat period of 100 ns is kept at 40 points a period of 24.125 GHz. Both tones and every intermodulation product then complete whole cycles in the window, so their amplitudes are fitted jointly by least squares at their exact frequencies, with the fifth-order products and a DC term in the same fit. The fit uses the simulator's own time points, so nothing is interpolated.

OIP3 is the weaker output tone plus half its distance to the stronger third-order product, and IIP3 is OIP3 less the gain. The intercepts are read at the lowest level, and the third-order product must rise 3 dB per dB (within 0.3 dB) from there to the next level. Otherwise it is not a third-order product there, and the command exits with an error after printing its figures.

Single branch
-------------

With one enable low the model's branch keeps the tank admittances that the transistors show with that enable low, and its transconductance and feedback are zero. S21, S11 and S22 come from an sp run over 24.0 to 24.25 GHz (S21 at 24.125 GHz, S11 and S22 worst across the band), and compression from the stepped sweep above. Both branches on is run beside them, and the gain drop with each enable low is printed.
