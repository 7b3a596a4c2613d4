* Off-core ground link of each stage

* Each stage's VSS pads reach the port ground (node 0) through their own link
* beside the common ground of the macro's VSS (lground). The link is an
* integration assumption: llink and rlink (benches/ground.inc) stand for
* short, wide bond or bump connections of the two pads of one stage, with 3 pH
* and 15 mohm. Together with the drawn strap to the pads (rwire_a1e and its
* equals in benches/wiring.inc), each stage's whole return must stay at
* 0.1 ohm or less.
llink_a1 a1e_x a1e_g {llink}
rlink_a1 a1e_g 0 {rlink}
llink_a2 a2e_x a2e_g {llink}
rlink_a2 a2e_g 0 {rlink}
llink_b1 b1e_x b1e_g {llink}
rlink_b1 b1e_g 0 {rlink}
llink_b2 b2e_x b2e_g {llink}
rlink_b2 b2e_g 0 {rlink}
