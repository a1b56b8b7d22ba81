v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 80 -20 {}
L 4 -60 1040 80 1040 {}
L 4 -60 -20 -60 1040 {}
L 4 80 -20 80 1040 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=WL[0] dir=in}
T {WL[0]} -55 -6 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=WL[1] dir=in}
T {WL[1]} -55 14 0 0 0.2 0.2 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=WL[2] dir=in}
T {WL[2]} -55 34 0 0 0.2 0.2 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=WL[3] dir=in}
T {WL[3]} -55 54 0 0 0.2 0.2 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=WL[4] dir=in}
T {WL[4]} -55 74 0 0 0.2 0.2 {}
L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=WL[5] dir=in}
T {WL[5]} -55 94 0 0 0.2 0.2 {}
L 7 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=WL[6] dir=in}
T {WL[6]} -55 114 0 0 0.2 0.2 {}
L 7 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=WL[7] dir=in}
T {WL[7]} -55 134 0 0 0.2 0.2 {}
L 7 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=WL[8] dir=in}
T {WL[8]} -55 154 0 0 0.2 0.2 {}
L 7 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=WL[9] dir=in}
T {WL[9]} -55 174 0 0 0.2 0.2 {}
L 7 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=WL[10] dir=in}
T {WL[10]} -55 194 0 0 0.2 0.2 {}
L 7 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=WL[11] dir=in}
T {WL[11]} -55 214 0 0 0.2 0.2 {}
L 7 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=WL[12] dir=in}
T {WL[12]} -55 234 0 0 0.2 0.2 {}
L 7 -80 260 -60 260 {}
B 5 -82.5 257.5 -77.5 262.5 {name=WL[13] dir=in}
T {WL[13]} -55 254 0 0 0.2 0.2 {}
L 7 -80 280 -60 280 {}
B 5 -82.5 277.5 -77.5 282.5 {name=WL[14] dir=in}
T {WL[14]} -55 274 0 0 0.2 0.2 {}
L 7 -80 300 -60 300 {}
B 5 -82.5 297.5 -77.5 302.5 {name=WL[15] dir=in}
T {WL[15]} -55 294 0 0 0.2 0.2 {}
L 7 -80 320 -60 320 {}
B 5 -82.5 317.5 -77.5 322.5 {name=BL[0] dir=inout}
T {BL[0]} -55 314 0 0 0.2 0.2 {}
L 7 -80 340 -60 340 {}
B 5 -82.5 337.5 -77.5 342.5 {name=BL[1] dir=inout}
T {BL[1]} -55 334 0 0 0.2 0.2 {}
L 7 -80 360 -60 360 {}
B 5 -82.5 357.5 -77.5 362.5 {name=BL[2] dir=inout}
T {BL[2]} -55 354 0 0 0.2 0.2 {}
L 7 -80 380 -60 380 {}
B 5 -82.5 377.5 -77.5 382.5 {name=BL[3] dir=inout}
T {BL[3]} -55 374 0 0 0.2 0.2 {}
L 7 -80 400 -60 400 {}
B 5 -82.5 397.5 -77.5 402.5 {name=BL[4] dir=inout}
T {BL[4]} -55 394 0 0 0.2 0.2 {}
L 7 -80 420 -60 420 {}
B 5 -82.5 417.5 -77.5 422.5 {name=BL[5] dir=inout}
T {BL[5]} -55 414 0 0 0.2 0.2 {}
L 7 -80 440 -60 440 {}
B 5 -82.5 437.5 -77.5 442.5 {name=BL[6] dir=inout}
T {BL[6]} -55 434 0 0 0.2 0.2 {}
L 7 -80 460 -60 460 {}
B 5 -82.5 457.5 -77.5 462.5 {name=BL[7] dir=inout}
T {BL[7]} -55 454 0 0 0.2 0.2 {}
L 7 -80 480 -60 480 {}
B 5 -82.5 477.5 -77.5 482.5 {name=BL[8] dir=inout}
T {BL[8]} -55 474 0 0 0.2 0.2 {}
L 7 -80 500 -60 500 {}
B 5 -82.5 497.5 -77.5 502.5 {name=BL[9] dir=inout}
T {BL[9]} -55 494 0 0 0.2 0.2 {}
L 7 -80 520 -60 520 {}
B 5 -82.5 517.5 -77.5 522.5 {name=BL[10] dir=inout}
T {BL[10]} -55 514 0 0 0.2 0.2 {}
L 7 -80 540 -60 540 {}
B 5 -82.5 537.5 -77.5 542.5 {name=BL[11] dir=inout}
T {BL[11]} -55 534 0 0 0.2 0.2 {}
L 7 -80 560 -60 560 {}
B 5 -82.5 557.5 -77.5 562.5 {name=BL[12] dir=inout}
T {BL[12]} -55 554 0 0 0.2 0.2 {}
L 7 -80 580 -60 580 {}
B 5 -82.5 577.5 -77.5 582.5 {name=BL[13] dir=inout}
T {BL[13]} -55 574 0 0 0.2 0.2 {}
L 7 -80 600 -60 600 {}
B 5 -82.5 597.5 -77.5 602.5 {name=BL[14] dir=inout}
T {BL[14]} -55 594 0 0 0.2 0.2 {}
L 7 -80 620 -60 620 {}
B 5 -82.5 617.5 -77.5 622.5 {name=BL[15] dir=inout}
T {BL[15]} -55 614 0 0 0.2 0.2 {}
L 7 -80 640 -60 640 {}
B 5 -82.5 637.5 -77.5 642.5 {name=BLB[0] dir=inout}
T {BLB[0]} -55 634 0 0 0.2 0.2 {}
L 7 -80 660 -60 660 {}
B 5 -82.5 657.5 -77.5 662.5 {name=BLB[1] dir=inout}
T {BLB[1]} -55 654 0 0 0.2 0.2 {}
L 7 -80 680 -60 680 {}
B 5 -82.5 677.5 -77.5 682.5 {name=BLB[2] dir=inout}
T {BLB[2]} -55 674 0 0 0.2 0.2 {}
L 7 -80 700 -60 700 {}
B 5 -82.5 697.5 -77.5 702.5 {name=BLB[3] dir=inout}
T {BLB[3]} -55 694 0 0 0.2 0.2 {}
L 7 -80 720 -60 720 {}
B 5 -82.5 717.5 -77.5 722.5 {name=BLB[4] dir=inout}
T {BLB[4]} -55 714 0 0 0.2 0.2 {}
L 7 -80 740 -60 740 {}
B 5 -82.5 737.5 -77.5 742.5 {name=BLB[5] dir=inout}
T {BLB[5]} -55 734 0 0 0.2 0.2 {}
L 7 -80 760 -60 760 {}
B 5 -82.5 757.5 -77.5 762.5 {name=BLB[6] dir=inout}
T {BLB[6]} -55 754 0 0 0.2 0.2 {}
L 7 -80 780 -60 780 {}
B 5 -82.5 777.5 -77.5 782.5 {name=BLB[7] dir=inout}
T {BLB[7]} -55 774 0 0 0.2 0.2 {}
L 7 -80 800 -60 800 {}
B 5 -82.5 797.5 -77.5 802.5 {name=BLB[8] dir=inout}
T {BLB[8]} -55 794 0 0 0.2 0.2 {}
L 7 -80 820 -60 820 {}
B 5 -82.5 817.5 -77.5 822.5 {name=BLB[9] dir=inout}
T {BLB[9]} -55 814 0 0 0.2 0.2 {}
L 7 -80 840 -60 840 {}
B 5 -82.5 837.5 -77.5 842.5 {name=BLB[10] dir=inout}
T {BLB[10]} -55 834 0 0 0.2 0.2 {}
L 7 -80 860 -60 860 {}
B 5 -82.5 857.5 -77.5 862.5 {name=BLB[11] dir=inout}
T {BLB[11]} -55 854 0 0 0.2 0.2 {}
L 7 -80 880 -60 880 {}
B 5 -82.5 877.5 -77.5 882.5 {name=BLB[12] dir=inout}
T {BLB[12]} -55 874 0 0 0.2 0.2 {}
L 7 -80 900 -60 900 {}
B 5 -82.5 897.5 -77.5 902.5 {name=BLB[13] dir=inout}
T {BLB[13]} -55 894 0 0 0.2 0.2 {}
L 7 -80 920 -60 920 {}
B 5 -82.5 917.5 -77.5 922.5 {name=BLB[14] dir=inout}
T {BLB[14]} -55 914 0 0 0.2 0.2 {}
L 7 -80 940 -60 940 {}
B 5 -82.5 937.5 -77.5 942.5 {name=BLB[15] dir=inout}
T {BLB[15]} -55 934 0 0 0.2 0.2 {}
L 7 -80 960 -60 960 {}
B 5 -82.5 957.5 -77.5 962.5 {name=PRE_N dir=in}
T {PRE_N} -55 954 0 0 0.2 0.2 {}
L 7 -80 980 -60 980 {}
B 5 -82.5 977.5 -77.5 982.5 {name=VDD dir=inout}
T {VDD} -55 974 0 0 0.2 0.2 {}
L 7 -80 1000 -60 1000 {}
B 5 -82.5 997.5 -77.5 1002.5 {name=VSS dir=inout}
T {VSS} -55 994 0 0 0.2 0.2 {}
T {@symname} -55 -45 0 0 0.25 0.25 {}
T {@name} -55 1045 0 0 0.2 0.2 {}
T {generated by xschem/blocks_sch.tcl} -55 1065 0 0 0.15 0.15 {}
