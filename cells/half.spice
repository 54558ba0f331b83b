* converter half

.subckt half vinp vinn vref vcm vdd vss outp outn
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31
+ c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 c47
+ c48 c49 c50 c51 c52 c53 c54 c55 c56 c57 c58 c59 c60 c61 c62 c63
+ c64 c65 c66 c67 c68 c69 c70 c71 c72 c73 c74 c75 c76 c77 c78 c79
+ c80 c81 c82 c83 c84 c85 c86 c87 c88 c89 c90 c91 c92 c93 c94 c95
+ c96 c97 c98 c99 c100 c101 c102 c103 c104 c105 c106 c107 c108 c109 c110 c111
+ c112 c113 c114

* capacitor arrays
xmsb tp tn
+ bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15
+ vss msb_array
xlsb tp tn
+ bp16 bp17 bp18 bp19 bp20 bp21 bp22 bp23
+ bn16 bn17 bn18 bn19 bn20 bn21 bn22 bn23
+ lsb_array

* tracking lines, active low
* size 2 drives the 1 um sampling gates of a unit on both sides, about 15 fF
xdtrk0 c96 trk0 vdd vss driver size=2
xdtrkb0 trk0 trkb0 vdd vss driver size=2
xdtrk1 c97 trk1 vdd vss driver size=2
xdtrkb1 trk1 trkb1 vdd vss driver size=2
xdtrk2 c98 trk2 vdd vss driver size=2
xdtrkb2 trk2 trkb2 vdd vss driver size=2
xdtrk3 c99 trk3 vdd vss driver size=2
xdtrkb3 trk3 trkb3 vdd vss driver size=2
xdtrk4 c100 trk4 vdd vss driver size=2
xdtrkb4 trk4 trkb4 vdd vss driver size=2
xdtrk5 c101 trk5 vdd vss driver size=2
xdtrkb5 trk5 trkb5 vdd vss driver size=2
xdtrk6 c102 trk6 vdd vss driver size=2
xdtrkb6 trk6 trkb6 vdd vss driver size=2
xdtrk7 c103 trk7 vdd vss driver size=2
xdtrkb7 trk7 trkb7 vdd vss driver size=2
xdtrk8 c104 trk8 vdd vss driver size=2
xdtrkb8 trk8 trkb8 vdd vss driver size=2
xdtrk9 c105 trk9 vdd vss driver size=2
xdtrkb9 trk9 trkb9 vdd vss driver size=2
xdtrk10 c106 trk10 vdd vss driver size=2
xdtrkb10 trk10 trkb10 vdd vss driver size=2
xdtrk11 c107 trk11 vdd vss driver size=2
xdtrkb11 trk11 trkb11 vdd vss driver size=2
xdtrk12 c108 trk12 vdd vss driver size=2
xdtrkb12 trk12 trkb12 vdd vss driver size=2
xdtrk13 c109 trk13 vdd vss driver size=2
xdtrkb13 trk13 trkb13 vdd vss driver size=2
xdtrk14 c110 trk14 vdd vss driver size=2
xdtrkb14 trk14 trkb14 vdd vss driver size=2
xdtrk15 c111 trk15 vdd vss driver size=2
xdtrkb15 trk15 trkb15 vdd vss driver size=2
* size 3 drives the seven tracking lsb plates on both sides
xdtrkl c112 trkl vdd vss driver size=3
xdtrkbl trkl trkbl vdd vss driver size=3

* p plates
* up needs one inversion, dn two, the first of them at minimum width
xdupp0 c0 upbp0 vdd vss driver size=1
xddbp0 c24 dnbp0 vdd vss driver size=0.5
xddnp0 dnbp0 dnp0 vdd vss driver size=1
xdupp1 c1 upbp1 vdd vss driver size=1
xddbp1 c25 dnbp1 vdd vss driver size=0.5
xddnp1 dnbp1 dnp1 vdd vss driver size=1
xdupp2 c2 upbp2 vdd vss driver size=1
xddbp2 c26 dnbp2 vdd vss driver size=0.5
xddnp2 dnbp2 dnp2 vdd vss driver size=1
xdupp3 c3 upbp3 vdd vss driver size=1
xddbp3 c27 dnbp3 vdd vss driver size=0.5
xddnp3 dnbp3 dnp3 vdd vss driver size=1
xdupp4 c4 upbp4 vdd vss driver size=1
xddbp4 c28 dnbp4 vdd vss driver size=0.5
xddnp4 dnbp4 dnp4 vdd vss driver size=1
xdupp5 c5 upbp5 vdd vss driver size=1
xddbp5 c29 dnbp5 vdd vss driver size=0.5
xddnp5 dnbp5 dnp5 vdd vss driver size=1
xdupp6 c6 upbp6 vdd vss driver size=1
xddbp6 c30 dnbp6 vdd vss driver size=0.5
xddnp6 dnbp6 dnp6 vdd vss driver size=1
xdupp7 c7 upbp7 vdd vss driver size=1
xddbp7 c31 dnbp7 vdd vss driver size=0.5
xddnp7 dnbp7 dnp7 vdd vss driver size=1
xdupp8 c8 upbp8 vdd vss driver size=1
xddbp8 c32 dnbp8 vdd vss driver size=0.5
xddnp8 dnbp8 dnp8 vdd vss driver size=1
xdupp9 c9 upbp9 vdd vss driver size=1
xddbp9 c33 dnbp9 vdd vss driver size=0.5
xddnp9 dnbp9 dnp9 vdd vss driver size=1
xdupp10 c10 upbp10 vdd vss driver size=1
xddbp10 c34 dnbp10 vdd vss driver size=0.5
xddnp10 dnbp10 dnp10 vdd vss driver size=1
xdupp11 c11 upbp11 vdd vss driver size=1
xddbp11 c35 dnbp11 vdd vss driver size=0.5
xddnp11 dnbp11 dnp11 vdd vss driver size=1
xdupp12 c12 upbp12 vdd vss driver size=1
xddbp12 c36 dnbp12 vdd vss driver size=0.5
xddnp12 dnbp12 dnp12 vdd vss driver size=1
xdupp13 c13 upbp13 vdd vss driver size=1
xddbp13 c37 dnbp13 vdd vss driver size=0.5
xddnp13 dnbp13 dnp13 vdd vss driver size=1
xdupp14 c14 upbp14 vdd vss driver size=1
xddbp14 c38 dnbp14 vdd vss driver size=0.5
xddnp14 dnbp14 dnp14 vdd vss driver size=1
xdupp15 c15 upbp15 vdd vss driver size=1
xddbp15 c39 dnbp15 vdd vss driver size=0.5
xddnp15 dnbp15 dnp15 vdd vss driver size=1
xdupp16 c16 upbp16 vdd vss driver size=1
xddbp16 c40 dnbp16 vdd vss driver size=0.5
xddnp16 dnbp16 dnp16 vdd vss driver size=1
xdupp17 c17 upbp17 vdd vss driver size=1
xddbp17 c41 dnbp17 vdd vss driver size=0.5
xddnp17 dnbp17 dnp17 vdd vss driver size=1
xdupp18 c18 upbp18 vdd vss driver size=1
xddbp18 c42 dnbp18 vdd vss driver size=0.5
xddnp18 dnbp18 dnp18 vdd vss driver size=1
xdupp19 c19 upbp19 vdd vss driver size=1
xddbp19 c43 dnbp19 vdd vss driver size=0.5
xddnp19 dnbp19 dnp19 vdd vss driver size=1
xdupp20 c20 upbp20 vdd vss driver size=1
xddbp20 c44 dnbp20 vdd vss driver size=0.5
xddnp20 dnbp20 dnp20 vdd vss driver size=1
xdupp21 c21 upbp21 vdd vss driver size=1
xddbp21 c45 dnbp21 vdd vss driver size=0.5
xddnp21 dnbp21 dnp21 vdd vss driver size=1
xdupp22 c22 upbp22 vdd vss driver size=1
xddbp22 c46 dnbp22 vdd vss driver size=0.5
xddnp22 dnbp22 dnp22 vdd vss driver size=1
xdupp23 c23 upbp23 vdd vss driver size=1
xddbp23 c47 dnbp23 vdd vss driver size=0.5
xddnp23 dnbp23 dnp23 vdd vss driver size=1
* switches, plate 18 with its sampling gate held off
xswp0 bp0 vinp trk0 trkb0 upbp0 dnp0 vref vdd vss bottom_switch size=1
xswp1 bp1 vinp trk1 trkb1 upbp1 dnp1 vref vdd vss bottom_switch size=1
xswp2 bp2 vinp trk2 trkb2 upbp2 dnp2 vref vdd vss bottom_switch size=1
xswp3 bp3 vinp trk3 trkb3 upbp3 dnp3 vref vdd vss bottom_switch size=1
xswp4 bp4 vinp trk4 trkb4 upbp4 dnp4 vref vdd vss bottom_switch size=1
xswp5 bp5 vinp trk5 trkb5 upbp5 dnp5 vref vdd vss bottom_switch size=1
xswp6 bp6 vinp trk6 trkb6 upbp6 dnp6 vref vdd vss bottom_switch size=1
xswp7 bp7 vinp trk7 trkb7 upbp7 dnp7 vref vdd vss bottom_switch size=1
xswp8 bp8 vinp trk8 trkb8 upbp8 dnp8 vref vdd vss bottom_switch size=1
xswp9 bp9 vinp trk9 trkb9 upbp9 dnp9 vref vdd vss bottom_switch size=1
xswp10 bp10 vinp trk10 trkb10 upbp10 dnp10 vref vdd vss bottom_switch size=1
xswp11 bp11 vinp trk11 trkb11 upbp11 dnp11 vref vdd vss bottom_switch size=1
xswp12 bp12 vinp trk12 trkb12 upbp12 dnp12 vref vdd vss bottom_switch size=1
xswp13 bp13 vinp trk13 trkb13 upbp13 dnp13 vref vdd vss bottom_switch size=1
xswp14 bp14 vinp trk14 trkb14 upbp14 dnp14 vref vdd vss bottom_switch size=1
xswp15 bp15 vinp trk15 trkb15 upbp15 dnp15 vref vdd vss bottom_switch size=1
xswp16 bp16 vinp trkl trkbl upbp16 dnp16 vref vdd vss bottom_switch size=0.5
xswp17 bp17 vinp trkl trkbl upbp17 dnp17 vref vdd vss bottom_switch size=0.25
xswp18 bp18 vinp vss vdd upbp18 dnp18 vref vdd vss bottom_switch size=0.25
xswp19 bp19 vinp trkl trkbl upbp19 dnp19 vref vdd vss bottom_switch size=0.125
xswp20 bp20 vinp trkl trkbl upbp20 dnp20 vref vdd vss bottom_switch size=0.0625
xswp21 bp21 vinp trkl trkbl upbp21 dnp21 vref vdd vss bottom_switch size=0.03125
xswp22 bp22 vinp trkl trkbl upbp22 dnp22 vref vdd vss bottom_switch size=0.015625
xswp23 bp23 vinp trkl trkbl upbp23 dnp23 vref vdd vss bottom_switch size=0.015625

* n plates
* up needs one inversion, dn two, the first of them at minimum width
xdupn0 c48 upbn0 vdd vss driver size=1
xddbn0 c72 dnbn0 vdd vss driver size=0.5
xddnn0 dnbn0 dnn0 vdd vss driver size=1
xdupn1 c49 upbn1 vdd vss driver size=1
xddbn1 c73 dnbn1 vdd vss driver size=0.5
xddnn1 dnbn1 dnn1 vdd vss driver size=1
xdupn2 c50 upbn2 vdd vss driver size=1
xddbn2 c74 dnbn2 vdd vss driver size=0.5
xddnn2 dnbn2 dnn2 vdd vss driver size=1
xdupn3 c51 upbn3 vdd vss driver size=1
xddbn3 c75 dnbn3 vdd vss driver size=0.5
xddnn3 dnbn3 dnn3 vdd vss driver size=1
xdupn4 c52 upbn4 vdd vss driver size=1
xddbn4 c76 dnbn4 vdd vss driver size=0.5
xddnn4 dnbn4 dnn4 vdd vss driver size=1
xdupn5 c53 upbn5 vdd vss driver size=1
xddbn5 c77 dnbn5 vdd vss driver size=0.5
xddnn5 dnbn5 dnn5 vdd vss driver size=1
xdupn6 c54 upbn6 vdd vss driver size=1
xddbn6 c78 dnbn6 vdd vss driver size=0.5
xddnn6 dnbn6 dnn6 vdd vss driver size=1
xdupn7 c55 upbn7 vdd vss driver size=1
xddbn7 c79 dnbn7 vdd vss driver size=0.5
xddnn7 dnbn7 dnn7 vdd vss driver size=1
xdupn8 c56 upbn8 vdd vss driver size=1
xddbn8 c80 dnbn8 vdd vss driver size=0.5
xddnn8 dnbn8 dnn8 vdd vss driver size=1
xdupn9 c57 upbn9 vdd vss driver size=1
xddbn9 c81 dnbn9 vdd vss driver size=0.5
xddnn9 dnbn9 dnn9 vdd vss driver size=1
xdupn10 c58 upbn10 vdd vss driver size=1
xddbn10 c82 dnbn10 vdd vss driver size=0.5
xddnn10 dnbn10 dnn10 vdd vss driver size=1
xdupn11 c59 upbn11 vdd vss driver size=1
xddbn11 c83 dnbn11 vdd vss driver size=0.5
xddnn11 dnbn11 dnn11 vdd vss driver size=1
xdupn12 c60 upbn12 vdd vss driver size=1
xddbn12 c84 dnbn12 vdd vss driver size=0.5
xddnn12 dnbn12 dnn12 vdd vss driver size=1
xdupn13 c61 upbn13 vdd vss driver size=1
xddbn13 c85 dnbn13 vdd vss driver size=0.5
xddnn13 dnbn13 dnn13 vdd vss driver size=1
xdupn14 c62 upbn14 vdd vss driver size=1
xddbn14 c86 dnbn14 vdd vss driver size=0.5
xddnn14 dnbn14 dnn14 vdd vss driver size=1
xdupn15 c63 upbn15 vdd vss driver size=1
xddbn15 c87 dnbn15 vdd vss driver size=0.5
xddnn15 dnbn15 dnn15 vdd vss driver size=1
xdupn16 c64 upbn16 vdd vss driver size=1
xddbn16 c88 dnbn16 vdd vss driver size=0.5
xddnn16 dnbn16 dnn16 vdd vss driver size=1
xdupn17 c65 upbn17 vdd vss driver size=1
xddbn17 c89 dnbn17 vdd vss driver size=0.5
xddnn17 dnbn17 dnn17 vdd vss driver size=1
xdupn18 c66 upbn18 vdd vss driver size=1
xddbn18 c90 dnbn18 vdd vss driver size=0.5
xddnn18 dnbn18 dnn18 vdd vss driver size=1
xdupn19 c67 upbn19 vdd vss driver size=1
xddbn19 c91 dnbn19 vdd vss driver size=0.5
xddnn19 dnbn19 dnn19 vdd vss driver size=1
xdupn20 c68 upbn20 vdd vss driver size=1
xddbn20 c92 dnbn20 vdd vss driver size=0.5
xddnn20 dnbn20 dnn20 vdd vss driver size=1
xdupn21 c69 upbn21 vdd vss driver size=1
xddbn21 c93 dnbn21 vdd vss driver size=0.5
xddnn21 dnbn21 dnn21 vdd vss driver size=1
xdupn22 c70 upbn22 vdd vss driver size=1
xddbn22 c94 dnbn22 vdd vss driver size=0.5
xddnn22 dnbn22 dnn22 vdd vss driver size=1
xdupn23 c71 upbn23 vdd vss driver size=1
xddbn23 c95 dnbn23 vdd vss driver size=0.5
xddnn23 dnbn23 dnn23 vdd vss driver size=1
* switches, plate 18 with its sampling gate held off
xswn0 bn0 vinn trk0 trkb0 upbn0 dnn0 vref vdd vss bottom_switch size=1
xswn1 bn1 vinn trk1 trkb1 upbn1 dnn1 vref vdd vss bottom_switch size=1
xswn2 bn2 vinn trk2 trkb2 upbn2 dnn2 vref vdd vss bottom_switch size=1
xswn3 bn3 vinn trk3 trkb3 upbn3 dnn3 vref vdd vss bottom_switch size=1
xswn4 bn4 vinn trk4 trkb4 upbn4 dnn4 vref vdd vss bottom_switch size=1
xswn5 bn5 vinn trk5 trkb5 upbn5 dnn5 vref vdd vss bottom_switch size=1
xswn6 bn6 vinn trk6 trkb6 upbn6 dnn6 vref vdd vss bottom_switch size=1
xswn7 bn7 vinn trk7 trkb7 upbn7 dnn7 vref vdd vss bottom_switch size=1
xswn8 bn8 vinn trk8 trkb8 upbn8 dnn8 vref vdd vss bottom_switch size=1
xswn9 bn9 vinn trk9 trkb9 upbn9 dnn9 vref vdd vss bottom_switch size=1
xswn10 bn10 vinn trk10 trkb10 upbn10 dnn10 vref vdd vss bottom_switch size=1
xswn11 bn11 vinn trk11 trkb11 upbn11 dnn11 vref vdd vss bottom_switch size=1
xswn12 bn12 vinn trk12 trkb12 upbn12 dnn12 vref vdd vss bottom_switch size=1
xswn13 bn13 vinn trk13 trkb13 upbn13 dnn13 vref vdd vss bottom_switch size=1
xswn14 bn14 vinn trk14 trkb14 upbn14 dnn14 vref vdd vss bottom_switch size=1
xswn15 bn15 vinn trk15 trkb15 upbn15 dnn15 vref vdd vss bottom_switch size=1
xswn16 bn16 vinn trkl trkbl upbn16 dnn16 vref vdd vss bottom_switch size=0.5
xswn17 bn17 vinn trkl trkbl upbn17 dnn17 vref vdd vss bottom_switch size=0.25
xswn18 bn18 vinn vss vdd upbn18 dnn18 vref vdd vss bottom_switch size=0.25
xswn19 bn19 vinn trkl trkbl upbn19 dnn19 vref vdd vss bottom_switch size=0.125
xswn20 bn20 vinn trkl trkbl upbn20 dnn20 vref vdd vss bottom_switch size=0.0625
xswn21 bn21 vinn trkl trkbl upbn21 dnn21 vref vdd vss bottom_switch size=0.03125
xswn22 bn22 vinn trkl trkbl upbn22 dnn22 vref vdd vss bottom_switch size=0.015625
xswn23 bn23 vinn trkl trkbl upbn23 dnn23 vref vdd vss bottom_switch size=0.015625

* top plates, line active low
* tswb leads tswd on both edges, so the pass device is set before the boost moves
* size 2 lifts the 25 fF booster capacitor in about 0.2 ns in ss
xdtswn c113 tswi vdd vss driver size=1
xdtswb tswi tswb vdd vss driver size=1
xdtsw tswb tswd vdd vss driver size=2
xtop tp tn vcm tswd tswb vdd vss top_switch

* comparator and its clock
* size 4 drives the comparator clock, about 20 fF, in 0.1 ns in ss
xdcclkb c114 cclkb vdd vss driver size=1
xdcclk cclkb cclkd vdd vss driver size=4
xcmp tn tp cclkd outp outn vdd vss comparator

* wire load estimate
* the drawn msb array carries its own 41 to 45 fF, so this is the run to the lsb array and comparator
cwtp tp vss 15f
cwtn tn vss 15f
cwinp vinp vss 60f
cwinn vinn vss 60f
cwvref vref vss 80f
cwvcm vcm vss 20f
cwbp0 bp0 vss 4f
cwbp1 bp1 vss 4f
cwbp2 bp2 vss 4f
cwbp3 bp3 vss 4f
cwbp4 bp4 vss 4f
cwbp5 bp5 vss 4f
cwbp6 bp6 vss 4f
cwbp7 bp7 vss 4f
cwbp8 bp8 vss 4f
cwbp9 bp9 vss 4f
cwbp10 bp10 vss 4f
cwbp11 bp11 vss 4f
cwbp12 bp12 vss 4f
cwbp13 bp13 vss 4f
cwbp14 bp14 vss 4f
cwbp15 bp15 vss 4f
cwbp16 bp16 vss 2f
cwbp17 bp17 vss 2f
cwbp18 bp18 vss 2f
cwbp19 bp19 vss 2f
cwbp20 bp20 vss 2f
cwbp21 bp21 vss 2f
cwbp22 bp22 vss 2f
cwbp23 bp23 vss 2f
cwbn0 bn0 vss 4f
cwbn1 bn1 vss 4f
cwbn2 bn2 vss 4f
cwbn3 bn3 vss 4f
cwbn4 bn4 vss 4f
cwbn5 bn5 vss 4f
cwbn6 bn6 vss 4f
cwbn7 bn7 vss 4f
cwbn8 bn8 vss 4f
cwbn9 bn9 vss 4f
cwbn10 bn10 vss 4f
cwbn11 bn11 vss 4f
cwbn12 bn12 vss 4f
cwbn13 bn13 vss 4f
cwbn14 bn14 vss 4f
cwbn15 bn15 vss 4f
cwbn16 bn16 vss 2f
cwbn17 bn17 vss 2f
cwbn18 bn18 vss 2f
cwbn19 bn19 vss 2f
cwbn20 bn20 vss 2f
cwbn21 bn21 vss 2f
cwbn22 bn22 vss 2f
cwbn23 bn23 vss 2f

.ends half
