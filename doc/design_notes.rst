Design notes
============

Each entry records a design failure met while building ba24, its cause and its fix. Figures come from the schematic unless an entry says otherwise.

Hybrid
------

Loss over budget after the first retune
   Retuning the hybrid for amplitude and phase balance and match alone gave 1.713 dB of excess loss at the typical corner, over the 1.7 dB budget, with an isolation of -16.7 dB. The sizing model had left out the 55 mohm series resistance of each cap_cmim, worth about 0.04 dB, and the fit traded loss for balance. The series resistance is now in the model, and the fit also weighs the power that is not delivered to the output ports. The retuned hybrid loses 1.683 dB at typical and 1.895 dB at the cap wcs corner (``make hybrid``).

Match, quadrature and isolation cannot all be zero
   With only L_r, L_p and the corner capacitance free, S11, quadrature and isolation cannot all vanish once the inductors have a Q of 12. A fit over the three cap corners at once did worse at typical than a fit at typical alone, so the hybrid is tuned at typical and the corners are checked by simulation.

Stage and core
--------------

Branch unstable below the band
   A first sizing of the branch, run as a linear model, gave a Rollett K of 0.07 to 0.2 between 10 and 19 GHz. Below 24 GHz the L_bc branch is a low inductive impedance, so S12 rose to about -16 dB while both ports stayed nearly lossless, and the second stage with its interstage node was potentially unstable. The first stage's input DC block was cut to 0.3 pF, and series rppd damping (10 to 30 ohm) was put in front of every base-bias and supply decoupling capacitor. One branch now has a K of 1.18 or more from 0.1 to 60 GHz at every corner (row ``branch_k``).

Small L_bc block unstable at fast_cold
   With a 0.4 pF DC block in series with L_bc, K of one branch fell to 0.87 at 10.9 GHz at fast_cold. A 1 pF block, 27 times C_M plus Cbc, raised it to 1.16. The linear model had predicted the opposite trend, so the simulation on the kit models decided.

Stage current over budget
   Stages of 7 and 6 emitters drew 27.6 mA for the four stages, over the 27 mA budget, because each device runs at 1.06 mA per emitter. Its collector sits higher than the replica's and it self-heats. Both stages now have 6 emitters, and the four stages draw 22.9 mA at typical (``make power``).

Branch gain below the plan
   One branch gives 27.9 dB at typical against the plan's 31.5 dB. With the loaded Q held at 3, the interstage node is set by the Miller image of the second stage, about (1 + 4.5) times 37.6 fF, and no sizing at 1 mA per emitter passed about 28.4 dB in the linear model while keeping that Q and K above 1. The whole amplifier gives 24.4 dB at typical and 19.2 dB at slow_hot on the schematic. A current density of about 0.7 mA per emitter with 9 emitters a stage would give about 2.3 dB more in the linear model, at the same current, but it changes the mirror ratio and is not yet simulated.

Three measures of loaded Q
   The sizing formula, node capacitance plus (1 + Av)(C_M + Cbc), gives a Q of about 1.8 at the interstage node, the slope of the simulated admittance about 0.9 and the -3 dB width of the simulated impedance 2.9. The stage bench reports the -3 dB width, the most conservative of the three, and the de-Q resistor is sized on it (42 ohm, where the formula alone asks for 137 ohm).

Bias mirror
-----------

Saturation margin against supply span
   A mirror PMOS with L of 1 to 1.5 um keeps its margin above saturation at slow_cold but lets the replica current move 5.3 to 5.9% between 1.08 and 1.32 V, because of drain-induced barrier lowering at a drain-source voltage of 0.13 V. At L of 3 um the span passes and the margin fails. L of 2.5 um with 12.8 mm of width per output unit passes both (``make bias``).

Saturation voltage floor
   The plan asks for a mirror PMOS saturation voltage of 70 mV or less at ss and -40 C. The PSP model's saturation voltage does not fall below about 85 to 90 mV in weak inversion at -40 C, even at a width of 6.4 mm, and the chosen device shows 98 mV at slow_cold. The margin of 30 mV above saturation, which is what the stage currents depend on, is met with 37 mV.

Slow bias settling
   The mirror gate of each branch carries several hundred pF of PMOS gate capacitance, which only the 100 uA of the npn mirror device charges. The bias therefore settles about 0.8 us after power-up or an enable edge. The power bench runs 3 us from power-up, and the enable bench holds each state for 10 us.

Large bias spread under mismatch
   Every npn13G2 instance of the kit's mismatch model draws its own area factor with a sigma of 10%, whatever its emitter count. The reference and mirror device pair alone spreads the replica current by about 14%, and 30 samples at slow_cold gave replica currents from 0.67 to 1.34 mA. The 30 mismatch samples of the sp bench at typical spread the whole S21 from 22.7 to 26.7 dB. Building the matched devices from several unit instances would average this down, and is left to the mismatch work.

Measure name shadowing a node
   A ``meas`` result named ``vcc`` shadowed the node of the same name in later ``let`` lines of the bias bench. The measure is now named ``vsup``.
