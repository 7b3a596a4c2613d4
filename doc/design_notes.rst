Design notes
============

Each entry records a design failure met while building ba24, its cause and its fix. Figures come from the schematic unless an entry says otherwise.

Hybrid
------

Loss over budget after the first retune
   Retuning the hybrid for amplitude and phase balance and match alone gave 1.713 dB of excess loss at the typical corner, over the 1.7 dB budget, with an isolation of -16.7 dB. The sizing model had left out the 55 mohm series resistance of each cap_cmim, worth about 0.04 dB, and the fit traded loss for balance. The series resistance is now in the model, and the fit also weighs the power that is not delivered to the output ports. The retuned hybrid loses 1.683 dB at typical and 1.895 dB at the cap wcs corner (``make hybrid``).

Match, quadrature and isolation cannot all be zero
   With only L_r, L_p and the corner capacitance free, S11, quadrature and isolation cannot all vanish once the inductors have a Q of 12. A fit over the three cap corners at once did worse at typical than a fit at typical alone, so the hybrid is tuned at typical and the corners are checked by simulation.

Bias mirror
-----------

Saturation margin against supply span
   A mirror PMOS with L of 1 to 1.5 um keeps its margin above saturation at slow_cold but lets the replica current move 5.3 to 5.9% between 1.08 and 1.32 V, because of drain-induced barrier lowering at a drain-source voltage of 0.13 V. At L of 3 um the span passes and the margin fails. L of 2.5 um with 12.8 mm of width per output unit passes both (``make bias``).

Saturation voltage floor
   The plan asks for a mirror PMOS saturation voltage of 70 mV or less at ss and -40 C. The PSP model's saturation voltage does not fall below about 85 to 90 mV in weak inversion at -40 C, even at a width of 6.4 mm, and the chosen device shows 98 mV at slow_cold. The margin of 30 mV above saturation, which is what the stage currents depend on, is met with 37 mV.

Slow bias settling
   The mirror gate of each branch carries several hundred pF of PMOS gate capacitance, which only the 100 uA of the npn mirror device charges. The bias therefore settles about 0.8 us after power-up or an enable edge. The power bench runs 3 us from power-up, and the enable bench holds each state for 10 us.

Large bias spread under mismatch
   Every npn13G2 instance of the kit's mismatch model draws its own area factor with a sigma of 10%, whatever its emitter count. The reference and mirror device pair alone spreads the replica current by about 14%, and 30 samples at slow_cold gave replica currents from 0.67 to 1.34 mA. Building the matched devices from several unit instances would average this down, and is left to the mismatch work.

Measure name shadowing a node
   A ``meas`` result named ``vcc`` shadowed the node of the same name in later ``let`` lines of the bias bench. The measure is now named ``vsup``.
