* Bias mirror with branch enables

.subckt mirror iref ena enb biasa biasb returna returnb vcc vss

* Reference, four units at 25 uA each
* Reference, mirror and replica units are separate instances, so that the
* kit's area draw of each averages down over the group.
xqref0 iref iref vss vss npn13G2 Nx=1  $ 25 uA a unit keeps IREF 0.25 V below VCC at slow_cold
xqref1 iref iref vss vss npn13G2 Nx=1
xqref2 iref iref vss vss npn13G2 Nx=1
xqref3 iref iref vss vss npn13G2 Nx=1

* Branch A mirror
* Each PMOS unit has two fingers of 384 um, because every finger becomes its
* own device in the extracted netlist and many fingers slow every bench.
xqmira0 gatea iref vss vss npn13G2 Nx=1  $ four units like the reference copy IREF into the PMOS diode
xqmira1 gatea iref vss vss npn13G2 Nx=1
xqmira2 gatea iref vss vss npn13G2 Nx=1
xqmira3 gatea iref vss vss npn13G2 Nx=1
xmdioa gatea gatea vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u  $ one unit, weak inversion at 100 uA
xmouta0 biasa gatea vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u  $ fifteen units for 1:15 buy back the gain that the drawn wiring costs; L = 1.5u settles the gate within 1 us and holds the supply span under 5%
xmouta1 biasa gatea vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u
xmouta2 biasa gatea vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u
xmouta3 biasa gatea vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u
xmouta4 biasa gatea vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u
xmouta5 biasa gatea vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u
xmouta6 biasa gatea vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u
xmouta7 biasa gatea vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u
xmouta8 biasa gatea vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u
xmouta9 biasa gatea vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u
xmouta10 biasa gatea vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u
xmouta11 biasa gatea vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u
xmouta12 biasa gatea vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u
xmouta13 biasa gatea vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u
xmouta14 biasa gatea vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u

* Branch A replica, two units at 0.7 mA each
xqrepa0 biasa basea returna vss npn13G2 Nx=1  $ 0.7 mA a unit sets the stage density
xqrepa1 biasa basea returna vss npn13G2 Nx=1
xrrepa0 biasa repa1 vss rppd w=1u l=1.485u  $ nine segments, 4.02 kohm, against the two of each stage feed
xrrepa1 repa1 repa2 vss rppd w=1u l=1.485u
xrrepa2 repa2 repa3 vss rppd w=1u l=1.485u
xrrepa3 repa3 repa4 vss rppd w=1u l=1.485u
xrrepa4 repa4 repa5 vss rppd w=1u l=1.485u
xrrepa5 repa5 repa6 vss rppd w=1u l=1.485u
xrrepa6 repa6 repa7 vss rppd w=1u l=1.485u
xrrepa7 repa7 repa8 vss rppd w=1u l=1.485u
xrrepa8 repa8 basea vss rppd w=1u l=1.485u
xrsinka biasa vss vss rppd w=0.5u l=80u  $ 40 kohm holds the bias node at VSS with IREF open, for 2% of the replica current

* Branch A enable
xminvna offa ena vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminvpa offa ena vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbufna pulla offa vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbufpa pulla offa vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives the pull-up gate rail to rail at any enable level
xmpulla gatea pulla vcc vcc sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ sinks the 100 uA of the mirror units with 13 mV drop at slow_cold, 10x stronger than needed
xmclampa biasa offa vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ discharges the stage base-bias nodes
xdanta ena vcc dpantenna w=0.78u l=0.78u  $ antenna diode at the pin-driven inverter gate, a dpantenna because the dantenna model's 0.7 us transit time stalls the transients

* Branch B mirror
xqmirb0 gateb iref vss vss npn13G2 Nx=1  $ four units like the reference copy IREF into the PMOS diode
xqmirb1 gateb iref vss vss npn13G2 Nx=1
xqmirb2 gateb iref vss vss npn13G2 Nx=1
xqmirb3 gateb iref vss vss npn13G2 Nx=1
xmdiob gateb gateb vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u  $ one unit, weak inversion at 100 uA
xmoutb0 biasb gateb vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u  $ fifteen units for 1:15 buy back the gain that the drawn wiring costs; L = 1.5u settles the gate within 1 us and holds the supply span under 5%
xmoutb1 biasb gateb vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u
xmoutb2 biasb gateb vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u
xmoutb3 biasb gateb vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u
xmoutb4 biasb gateb vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u
xmoutb5 biasb gateb vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u
xmoutb6 biasb gateb vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u
xmoutb7 biasb gateb vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u
xmoutb8 biasb gateb vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u
xmoutb9 biasb gateb vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u
xmoutb10 biasb gateb vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u
xmoutb11 biasb gateb vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u
xmoutb12 biasb gateb vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u
xmoutb13 biasb gateb vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u
xmoutb14 biasb gateb vcc vcc sg13_lv_pmos w=768u l=1.5u ng=2 as=261.12p ad=145.92p ps=1537.36u pd=768.76u

* Branch B replica, two units at 0.7 mA each
xqrepb0 biasb baseb returnb vss npn13G2 Nx=1  $ 0.7 mA a unit sets the stage density
xqrepb1 biasb baseb returnb vss npn13G2 Nx=1
xrrepb0 biasb repb1 vss rppd w=1u l=1.485u  $ nine segments, 4.02 kohm, against the two of each stage feed
xrrepb1 repb1 repb2 vss rppd w=1u l=1.485u
xrrepb2 repb2 repb3 vss rppd w=1u l=1.485u
xrrepb3 repb3 repb4 vss rppd w=1u l=1.485u
xrrepb4 repb4 repb5 vss rppd w=1u l=1.485u
xrrepb5 repb5 repb6 vss rppd w=1u l=1.485u
xrrepb6 repb6 repb7 vss rppd w=1u l=1.485u
xrrepb7 repb7 repb8 vss rppd w=1u l=1.485u
xrrepb8 repb8 baseb vss rppd w=1u l=1.485u
xrsinkb biasb vss vss rppd w=0.5u l=80u

* Branch B enable
xminvnb offb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminvpb offb enb vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbufnb pullb offb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbufpb pullb offb vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives the pull-up gate rail to rail at any enable level
xmpullb gateb pullb vcc vcc sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ sinks the 100 uA of the mirror units with 13 mV drop at slow_cold, 10x stronger than needed
xmclampb biasb offb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ discharges the stage base-bias nodes
xdantb enb vcc dpantenna w=0.78u l=0.78u  $ antenna diode at the pin-driven inverter gate, a dpantenna because the dantenna model's 0.7 us transit time stalls the transients
.ends mirror
