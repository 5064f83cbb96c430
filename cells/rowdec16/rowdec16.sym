v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 80 0 {}
L 4 -80 1000 80 1000 {}
L 4 -80 0 -80 1000 {}
L 4 80 0 80 1000 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 100 20 80 20 {}
L 4 100 40 80 40 {}
L 4 100 60 80 60 {}
L 4 100 80 80 80 {}
L 4 100 100 80 100 {}
L 4 100 120 80 120 {}
L 4 100 140 80 140 {}
L 4 100 160 80 160 {}
L 4 100 180 80 180 {}
L 4 100 200 80 200 {}
L 4 100 220 80 220 {}
L 4 100 240 80 240 {}
L 4 100 260 80 260 {}
L 4 100 280 80 280 {}
L 4 100 300 80 300 {}
L 4 100 320 80 320 {}
L 4 100 340 80 340 {}
L 4 100 360 80 360 {}
L 4 100 380 80 380 {}
L 4 100 400 80 400 {}
L 4 100 420 80 420 {}
L 4 100 440 80 440 {}
L 4 100 460 80 460 {}
L 4 100 480 80 480 {}
L 4 100 500 80 500 {}
L 4 100 520 80 520 {}
L 4 100 540 80 540 {}
L 4 100 560 80 560 {}
L 4 100 580 80 580 {}
L 4 100 600 80 600 {}
L 4 100 620 80 620 {}
L 4 100 640 80 640 {}
L 4 100 660 80 660 {}
L 4 100 680 80 680 {}
L 4 100 700 80 700 {}
L 4 100 720 80 720 {}
L 4 100 740 80 740 {}
L 4 100 760 80 760 {}
L 4 100 780 80 780 {}
L 4 100 800 80 800 {}
L 4 100 820 80 820 {}
L 4 100 840 80 840 {}
L 4 100 860 80 860 {}
L 4 100 880 80 880 {}
L 4 100 900 80 900 {}
L 4 100 920 80 920 {}
L 4 100 940 80 940 {}
L 4 100 960 80 960 {}
L 4 0 -20 0 0 {}
L 4 0 1020 0 1000 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ADDR[0] dir=in}
T {ADDR[0]} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ADDR[1] dir=in}
T {ADDR[1]} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ADDR[2] dir=in}
T {ADDR[2]} -75 55 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=ADDR[3] dir=in}
T {ADDR[3]} -75 75 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=CK dir=in}
T {CK} -75 95 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=ACLK dir=in}
T {ACLK} -75 115 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=WEN dir=in}
T {WEN} -75 135 0 0 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=WL[0] dir=out}
T {WL[0]} 45 15 0 0 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=WL[1] dir=out}
T {WL[1]} 45 35 0 0 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=WL[2] dir=out}
T {WL[2]} 45 55 0 0 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=WL[3] dir=out}
T {WL[3]} 45 75 0 0 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=WL[4] dir=out}
T {WL[4]} 45 95 0 0 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=WL[5] dir=out}
T {WL[5]} 45 115 0 0 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=WL[6] dir=out}
T {WL[6]} 45 135 0 0 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=WL[7] dir=out}
T {WL[7]} 45 155 0 0 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=WL[8] dir=out}
T {WL[8]} 45 175 0 0 0.15 0.15 {}
B 5 97.5 197.5 102.5 202.5 {name=WL[9] dir=out}
T {WL[9]} 45 195 0 0 0.15 0.15 {}
B 5 97.5 217.5 102.5 222.5 {name=WL[10] dir=out}
T {WL[10]} 45 215 0 0 0.15 0.15 {}
B 5 97.5 237.5 102.5 242.5 {name=WL[11] dir=out}
T {WL[11]} 45 235 0 0 0.15 0.15 {}
B 5 97.5 257.5 102.5 262.5 {name=WL[12] dir=out}
T {WL[12]} 45 255 0 0 0.15 0.15 {}
B 5 97.5 277.5 102.5 282.5 {name=WL[13] dir=out}
T {WL[13]} 45 275 0 0 0.15 0.15 {}
B 5 97.5 297.5 102.5 302.5 {name=WL[14] dir=out}
T {WL[14]} 45 295 0 0 0.15 0.15 {}
B 5 97.5 317.5 102.5 322.5 {name=WL[15] dir=out}
T {WL[15]} 45 315 0 0 0.15 0.15 {}
B 5 97.5 337.5 102.5 342.5 {name=W[0] dir=out}
T {W[0]} 45 335 0 0 0.15 0.15 {}
B 5 97.5 357.5 102.5 362.5 {name=W[1] dir=out}
T {W[1]} 45 355 0 0 0.15 0.15 {}
B 5 97.5 377.5 102.5 382.5 {name=W[2] dir=out}
T {W[2]} 45 375 0 0 0.15 0.15 {}
B 5 97.5 397.5 102.5 402.5 {name=W[3] dir=out}
T {W[3]} 45 395 0 0 0.15 0.15 {}
B 5 97.5 417.5 102.5 422.5 {name=W[4] dir=out}
T {W[4]} 45 415 0 0 0.15 0.15 {}
B 5 97.5 437.5 102.5 442.5 {name=W[5] dir=out}
T {W[5]} 45 435 0 0 0.15 0.15 {}
B 5 97.5 457.5 102.5 462.5 {name=W[6] dir=out}
T {W[6]} 45 455 0 0 0.15 0.15 {}
B 5 97.5 477.5 102.5 482.5 {name=W[7] dir=out}
T {W[7]} 45 475 0 0 0.15 0.15 {}
B 5 97.5 497.5 102.5 502.5 {name=W[8] dir=out}
T {W[8]} 45 495 0 0 0.15 0.15 {}
B 5 97.5 517.5 102.5 522.5 {name=W[9] dir=out}
T {W[9]} 45 515 0 0 0.15 0.15 {}
B 5 97.5 537.5 102.5 542.5 {name=W[10] dir=out}
T {W[10]} 45 535 0 0 0.15 0.15 {}
B 5 97.5 557.5 102.5 562.5 {name=W[11] dir=out}
T {W[11]} 45 555 0 0 0.15 0.15 {}
B 5 97.5 577.5 102.5 582.5 {name=W[12] dir=out}
T {W[12]} 45 575 0 0 0.15 0.15 {}
B 5 97.5 597.5 102.5 602.5 {name=W[13] dir=out}
T {W[13]} 45 595 0 0 0.15 0.15 {}
B 5 97.5 617.5 102.5 622.5 {name=W[14] dir=out}
T {W[14]} 45 615 0 0 0.15 0.15 {}
B 5 97.5 637.5 102.5 642.5 {name=W[15] dir=out}
T {W[15]} 45 635 0 0 0.15 0.15 {}
B 5 97.5 657.5 102.5 662.5 {name=WB[0] dir=out}
T {WB[0]} 45 655 0 0 0.15 0.15 {}
B 5 97.5 677.5 102.5 682.5 {name=WB[1] dir=out}
T {WB[1]} 45 675 0 0 0.15 0.15 {}
B 5 97.5 697.5 102.5 702.5 {name=WB[2] dir=out}
T {WB[2]} 45 695 0 0 0.15 0.15 {}
B 5 97.5 717.5 102.5 722.5 {name=WB[3] dir=out}
T {WB[3]} 45 715 0 0 0.15 0.15 {}
B 5 97.5 737.5 102.5 742.5 {name=WB[4] dir=out}
T {WB[4]} 45 735 0 0 0.15 0.15 {}
B 5 97.5 757.5 102.5 762.5 {name=WB[5] dir=out}
T {WB[5]} 45 755 0 0 0.15 0.15 {}
B 5 97.5 777.5 102.5 782.5 {name=WB[6] dir=out}
T {WB[6]} 45 775 0 0 0.15 0.15 {}
B 5 97.5 797.5 102.5 802.5 {name=WB[7] dir=out}
T {WB[7]} 45 795 0 0 0.15 0.15 {}
B 5 97.5 817.5 102.5 822.5 {name=WB[8] dir=out}
T {WB[8]} 45 815 0 0 0.15 0.15 {}
B 5 97.5 837.5 102.5 842.5 {name=WB[9] dir=out}
T {WB[9]} 45 835 0 0 0.15 0.15 {}
B 5 97.5 857.5 102.5 862.5 {name=WB[10] dir=out}
T {WB[10]} 45 855 0 0 0.15 0.15 {}
B 5 97.5 877.5 102.5 882.5 {name=WB[11] dir=out}
T {WB[11]} 45 875 0 0 0.15 0.15 {}
B 5 97.5 897.5 102.5 902.5 {name=WB[12] dir=out}
T {WB[12]} 45 895 0 0 0.15 0.15 {}
B 5 97.5 917.5 102.5 922.5 {name=WB[13] dir=out}
T {WB[13]} 45 915 0 0 0.15 0.15 {}
B 5 97.5 937.5 102.5 942.5 {name=WB[14] dir=out}
T {WB[14]} 45 935 0 0 0.15 0.15 {}
B 5 97.5 957.5 102.5 962.5 {name=WB[15] dir=out}
T {WB[15]} 45 955 0 0 0.15 0.15 {}
B 5 -2.5 -22.5 2.5 -17.5 {name=VDD dir=inout}
T {VDD} 0 5 0 0 0.15 0.15 {}
B 5 -2.5 1017.5 2.5 1022.5 {name=VSS dir=inout}
T {VSS} 0 985 0 0 0.15 0.15 {}
T {@symname} -70 1035 0 0 0.2 0.2 {}
T {@name} -70 -35 0 0 0.2 0.2 {}
T {generated by cells/rowdec16/schematic.py from cells/rowdec16/decoder.py; do not edit by hand} -70 1055 0 0 0.1 0.1 {}
