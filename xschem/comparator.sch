v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================================
comparator.sch  --  PMOS-input StrongARM comparator with gated decisions
========================================================================} 0 -520 0 0 0.5 0.5 {}
T {PORTS} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} 80 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 80 60 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 80 120 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} 80 180 0 0 {name=p4 lab=en}
C {devices/ipin.sym} 80 240 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} 80 300 0 0 {name=p6 lab=inn}
C {devices/opin.sym} 80 360 0 0 {name=p7 lab=dp}
C {devices/opin.sym} 80 420 0 0 {name=p8 lab=dn}
C {devices/opin.sym} 80 480 0 0 {name=p9 lab=q}
C {devices/opin.sym} 80 540 0 0 {name=p10 lab=qb}
T {ENABLE AND TAIL} 560 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MEP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 620 30 0 1 {name=l1 lab=en_b}
C {devices/lab_pin.sym} 580 0 0 0 {name=l2 lab=en_l}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l4 lab=vdd}
T {enable inverter, drives the 40 um tail switch} 560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=MEN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 620 210 0 1 {name=l5 lab=en_b}
C {devices/lab_pin.sym} 580 240 0 0 {name=l6 lab=en_l}
C {devices/lab_pin.sym} 620 270 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 620 240 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 0 0 0 {name=MTE l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {devices/lab_pin.sym} 1080 30 0 1 {name=l9 lab=tail_m}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l10 lab=en_b}
C {devices/lab_pin.sym} 1080 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l12 lab=vdd}
T {tail enable, wide so it drops little} 1020 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 0 0 0 {name=MTM l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l18 lab=clk_d}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l19 lab=tail_m}
C {devices/lab_pin.sym} 2000 0 0 1 {name=l20 lab=vdd}
T {main tail, full latch current} 1940 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 240 0 0 {name=MDP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1080 270 0 1 {name=l21 lab=clk_i}
C {devices/lab_pin.sym} 1040 240 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 1080 210 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1080 240 0 1 {name=l24 lab=vdd}
T {local clk inverter, main tail delay} 1020 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 480 0 0 {name=MDN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 1080 450 0 1 {name=l25 lab=clk_i}
C {devices/lab_pin.sym} 1040 480 0 0 {name=l26 lab=clk}
C {devices/lab_pin.sym} 1080 510 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1080 480 0 1 {name=l28 lab=vss}
T {The main tail turns on two gate delays after clk falls. Until then the
first tail alone feeds the input pair, which integrates at low overdrive
and so keeps the offset of the PMOS latch small.
No finger is narrower than 0.6 um, the narrowest that the device generator
of the kit draws free of contact spacing errors. Weak devices take a
longer L instead.} 560 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 0 0 0 {name=MTF l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=2.72p ps=32.68u pd=16.34u}
C {devices/lab_pin.sym} 1540 30 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 1540 -30 0 1 {name=l15 lab=tail_m}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l16 lab=vdd}
T {first tail, 16 um, limits overdrive while integrating} 1480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 240 0 0 {name=MDP2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 1540 270 0 1 {name=l29 lab=clk_d}
C {devices/lab_pin.sym} 1500 240 0 0 {name=l30 lab=clk_i}
C {devices/lab_pin.sym} 1540 210 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1540 240 0 1 {name=l32 lab=vdd}
T {fast turn-off of main tail} 1480 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 480 0 0 {name=MDN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 1540 450 0 1 {name=l33 lab=clk_d}
C {devices/lab_pin.sym} 1500 480 0 0 {name=l34 lab=clk_i}
C {devices/lab_pin.sym} 1540 510 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1540 480 0 1 {name=l36 lab=vss}
T {slow turn-on of main tail} 1480 540 0 0 0.2 0.2 {}
T {ENABLE LATCH} 560 900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1280 0 0 {name=MLNI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 620 1250 0 1 {name=l1000 lab=en_m}
C {devices/lab_pin.sym} 580 1280 0 0 {name=l1001 lab=clk}
C {devices/lab_pin.sym} 620 1310 0 1 {name=l1002 lab=en}
C {devices/lab_pin.sym} 620 1280 0 1 {name=l1003 lab=vss}
T {input gate, open while clk is high} 560 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1040 0 0 {name=MLPI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l1004 lab=en_m}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l1005 lab=clk_i}
C {devices/lab_pin.sym} 620 1010 0 1 {name=l1006 lab=en}
C {devices/lab_pin.sym} 620 1040 0 1 {name=l1007 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1040 0 0 {name=MLPA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l1008 lab=en_x}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l1009 lab=en_m}
C {devices/lab_pin.sym} 920 1010 0 1 {name=l1010 lab=vdd}
C {devices/lab_pin.sym} 920 1040 0 1 {name=l1011 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1280 0 0 {name=MLNA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 920 1250 0 1 {name=l1012 lab=en_x}
C {devices/lab_pin.sym} 880 1280 0 0 {name=l1013 lab=en_m}
C {devices/lab_pin.sym} 920 1310 0 1 {name=l1014 lab=vss}
C {devices/lab_pin.sym} 920 1280 0 1 {name=l1015 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1040 0 0 {name=MLPB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l1016 lab=en_l}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l1017 lab=en_x}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l1018 lab=vdd}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l1019 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1280 0 0 {name=MLNB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1220 1250 0 1 {name=l1020 lab=en_l}
C {devices/lab_pin.sym} 1180 1280 0 0 {name=l1021 lab=en_x}
C {devices/lab_pin.sym} 1220 1310 0 1 {name=l1022 lab=vss}
C {devices/lab_pin.sym} 1220 1280 0 1 {name=l1023 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1040 0 0 {name=MLPF l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l1024 lab=en_m}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l1025 lab=clk}
C {devices/lab_pin.sym} 1520 1010 0 1 {name=l1026 lab=en_l}
C {devices/lab_pin.sym} 1520 1040 0 1 {name=l1027 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1280 0 0 {name=MLNF l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1520 1250 0 1 {name=l1028 lab=en_m}
C {devices/lab_pin.sym} 1480 1280 0 0 {name=l1029 lab=clk_i}
C {devices/lab_pin.sym} 1520 1310 0 1 {name=l1030 lab=en_l}
C {devices/lab_pin.sym} 1520 1280 0 1 {name=l1031 lab=vss}
T {feedback gate, closed while clk is low} 1460 1340 0 0 0.2 0.2 {}
T {INPUT PAIR} 2760 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MIP1 l=0.2u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4778p ad=0.399p ps=3.08u pd=2.48u}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l37 lab=xp}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l38 lab=inp}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l40 lab=vdd}
T {input finger, 8 per side for offset} 2760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 240 0 0 {name=MIN1 l=0.2u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4778p ad=0.399p ps=3.08u pd=2.48u}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l41 lab=xn}
C {devices/lab_pin.sym} 2780 240 0 0 {name=l42 lab=inn}
C {devices/lab_pin.sym} 2820 210 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 2820 240 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 0 0 0 {name=MIP2 l=0.2u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4778p ad=0.399p ps=3.08u pd=2.48u}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l45 lab=xp}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l46 lab=inp}
C {devices/lab_pin.sym} 3120 -30 0 1 {name=l47 lab=tail}
C {devices/lab_pin.sym} 3120 0 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 240 0 0 {name=MIN2 l=0.2u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4778p ad=0.399p ps=3.08u pd=2.48u}
C {devices/lab_pin.sym} 3120 270 0 1 {name=l49 lab=xn}
C {devices/lab_pin.sym} 3080 240 0 0 {name=l50 lab=inn}
C {devices/lab_pin.sym} 3120 210 0 1 {name=l51 lab=tail}
C {devices/lab_pin.sym} 3120 240 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 0 0 0 {name=MIP3 l=0.2u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4778p ad=0.399p ps=3.08u pd=2.48u}
C {devices/lab_pin.sym} 3420 30 0 1 {name=l53 lab=xp}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l54 lab=inp}
C {devices/lab_pin.sym} 3420 -30 0 1 {name=l55 lab=tail}
C {devices/lab_pin.sym} 3420 0 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 240 0 0 {name=MIN3 l=0.2u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4778p ad=0.399p ps=3.08u pd=2.48u}
C {devices/lab_pin.sym} 3420 270 0 1 {name=l57 lab=xn}
C {devices/lab_pin.sym} 3380 240 0 0 {name=l58 lab=inn}
C {devices/lab_pin.sym} 3420 210 0 1 {name=l59 lab=tail}
C {devices/lab_pin.sym} 3420 240 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 0 0 0 {name=MIP4 l=0.2u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4778p ad=0.399p ps=3.08u pd=2.48u}
C {devices/lab_pin.sym} 3720 30 0 1 {name=l61 lab=xp}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l62 lab=inp}
C {devices/lab_pin.sym} 3720 -30 0 1 {name=l63 lab=tail}
C {devices/lab_pin.sym} 3720 0 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 240 0 0 {name=MIN4 l=0.2u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4778p ad=0.399p ps=3.08u pd=2.48u}
C {devices/lab_pin.sym} 3720 270 0 1 {name=l65 lab=xn}
C {devices/lab_pin.sym} 3680 240 0 0 {name=l66 lab=inn}
C {devices/lab_pin.sym} 3720 210 0 1 {name=l67 lab=tail}
C {devices/lab_pin.sym} 3720 240 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=MIP5 l=0.2u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4778p ad=0.399p ps=3.08u pd=2.48u}
C {devices/lab_pin.sym} 4020 30 0 1 {name=l69 lab=xp}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l70 lab=inp}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=l71 lab=tail}
C {devices/lab_pin.sym} 4020 0 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 240 0 0 {name=MIN5 l=0.2u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4778p ad=0.399p ps=3.08u pd=2.48u}
C {devices/lab_pin.sym} 4020 270 0 1 {name=l73 lab=xn}
C {devices/lab_pin.sym} 3980 240 0 0 {name=l74 lab=inn}
C {devices/lab_pin.sym} 4020 210 0 1 {name=l75 lab=tail}
C {devices/lab_pin.sym} 4020 240 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 0 0 0 {name=MIP6 l=0.2u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4778p ad=0.399p ps=3.08u pd=2.48u}
C {devices/lab_pin.sym} 4320 30 0 1 {name=l77 lab=xp}
C {devices/lab_pin.sym} 4280 0 0 0 {name=l78 lab=inp}
C {devices/lab_pin.sym} 4320 -30 0 1 {name=l79 lab=tail}
C {devices/lab_pin.sym} 4320 0 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 240 0 0 {name=MIN6 l=0.2u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4778p ad=0.399p ps=3.08u pd=2.48u}
C {devices/lab_pin.sym} 4320 270 0 1 {name=l81 lab=xn}
C {devices/lab_pin.sym} 4280 240 0 0 {name=l82 lab=inn}
C {devices/lab_pin.sym} 4320 210 0 1 {name=l83 lab=tail}
C {devices/lab_pin.sym} 4320 240 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 0 0 0 {name=MIP7 l=0.2u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4778p ad=0.399p ps=3.08u pd=2.48u}
C {devices/lab_pin.sym} 4620 30 0 1 {name=l85 lab=xp}
C {devices/lab_pin.sym} 4580 0 0 0 {name=l86 lab=inp}
C {devices/lab_pin.sym} 4620 -30 0 1 {name=l87 lab=tail}
C {devices/lab_pin.sym} 4620 0 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 240 0 0 {name=MIN7 l=0.2u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4778p ad=0.399p ps=3.08u pd=2.48u}
C {devices/lab_pin.sym} 4620 270 0 1 {name=l89 lab=xn}
C {devices/lab_pin.sym} 4580 240 0 0 {name=l90 lab=inn}
C {devices/lab_pin.sym} 4620 210 0 1 {name=l91 lab=tail}
C {devices/lab_pin.sym} 4620 240 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 0 0 0 {name=MIP8 l=0.2u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4778p ad=0.399p ps=3.08u pd=2.48u}
C {devices/lab_pin.sym} 4920 30 0 1 {name=l93 lab=xp}
C {devices/lab_pin.sym} 4880 0 0 0 {name=l94 lab=inp}
C {devices/lab_pin.sym} 4920 -30 0 1 {name=l95 lab=tail}
C {devices/lab_pin.sym} 4920 0 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 240 0 0 {name=MIN8 l=0.2u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4778p ad=0.399p ps=3.08u pd=2.48u}
C {devices/lab_pin.sym} 4920 270 0 1 {name=l97 lab=xn}
C {devices/lab_pin.sym} 4880 240 0 0 {name=l98 lab=inn}
C {devices/lab_pin.sym} 4920 210 0 1 {name=l99 lab=tail}
C {devices/lab_pin.sym} 4920 240 0 1 {name=l100 lab=vdd}
T {Each finger is its own instance, so it draws its own length and width
in mismatch runs as the fingers of the common-centroid array do.
Reset-state input capacitance is about 17 fF per side.} 2760 490 0 0 0.25 0.25 {}
T {LATCH} 2760 680 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 820 0 0 {name=MCPN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.265p ad=0.19p ps=2.03u pd=1.38u}
C {devices/lab_pin.sym} 2820 850 0 1 {name=l101 lab=outn}
C {devices/lab_pin.sym} 2780 820 0 0 {name=l102 lab=outp}
C {devices/lab_pin.sym} 2820 790 0 1 {name=l103 lab=xp}
C {devices/lab_pin.sym} 2820 820 0 1 {name=l104 lab=vdd}
T {latch PMOS finger, 4 um per side for offset} 2760 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 820 0 0 {name=MCPP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.265p ad=0.19p ps=2.03u pd=1.38u}
C {devices/lab_pin.sym} 4020 850 0 1 {name=l105 lab=outp}
C {devices/lab_pin.sym} 3980 820 0 0 {name=l106 lab=outn}
C {devices/lab_pin.sym} 4020 790 0 1 {name=l107 lab=xn}
C {devices/lab_pin.sym} 4020 820 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 820 0 0 {name=MCPN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.265p ad=0.19p ps=2.03u pd=1.38u}
C {devices/lab_pin.sym} 3120 850 0 1 {name=l109 lab=outn}
C {devices/lab_pin.sym} 3080 820 0 0 {name=l110 lab=outp}
C {devices/lab_pin.sym} 3120 790 0 1 {name=l111 lab=xp}
C {devices/lab_pin.sym} 3120 820 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 820 0 0 {name=MCPP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.265p ad=0.19p ps=2.03u pd=1.38u}
C {devices/lab_pin.sym} 4320 850 0 1 {name=l113 lab=outp}
C {devices/lab_pin.sym} 4280 820 0 0 {name=l114 lab=outn}
C {devices/lab_pin.sym} 4320 790 0 1 {name=l115 lab=xn}
C {devices/lab_pin.sym} 4320 820 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 820 0 0 {name=MCPN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.265p ad=0.19p ps=2.03u pd=1.38u}
C {devices/lab_pin.sym} 3420 850 0 1 {name=l117 lab=outn}
C {devices/lab_pin.sym} 3380 820 0 0 {name=l118 lab=outp}
C {devices/lab_pin.sym} 3420 790 0 1 {name=l119 lab=xp}
C {devices/lab_pin.sym} 3420 820 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 820 0 0 {name=MCPP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.265p ad=0.19p ps=2.03u pd=1.38u}
C {devices/lab_pin.sym} 4620 850 0 1 {name=l121 lab=outp}
C {devices/lab_pin.sym} 4580 820 0 0 {name=l122 lab=outn}
C {devices/lab_pin.sym} 4620 790 0 1 {name=l123 lab=xn}
C {devices/lab_pin.sym} 4620 820 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 820 0 0 {name=MCPN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.265p ad=0.19p ps=2.03u pd=1.38u}
C {devices/lab_pin.sym} 3720 850 0 1 {name=l125 lab=outn}
C {devices/lab_pin.sym} 3680 820 0 0 {name=l126 lab=outp}
C {devices/lab_pin.sym} 3720 790 0 1 {name=l127 lab=xp}
C {devices/lab_pin.sym} 3720 820 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 820 0 0 {name=MCPP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.265p ad=0.19p ps=2.03u pd=1.38u}
C {devices/lab_pin.sym} 4920 850 0 1 {name=l129 lab=outp}
C {devices/lab_pin.sym} 4880 820 0 0 {name=l130 lab=outn}
C {devices/lab_pin.sym} 4920 790 0 1 {name=l131 lab=xn}
C {devices/lab_pin.sym} 4920 820 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1060 0 0 {name=MCNN1 l=0.25u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.476p ad=0.266p ps=3.48u pd=1.78u}
C {devices/lab_pin.sym} 2820 1030 0 1 {name=l133 lab=outn}
C {devices/lab_pin.sym} 2780 1060 0 0 {name=l134 lab=outp}
C {devices/lab_pin.sym} 2820 1090 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 2820 1060 0 1 {name=l136 lab=vss}
T {latch NMOS, L 0.25 um for low Vt at ss_cold} 2760 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1060 0 0 {name=MCNP1 l=0.25u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.476p ad=0.266p ps=3.48u pd=1.78u}
C {devices/lab_pin.sym} 3420 1030 0 1 {name=l137 lab=outp}
C {devices/lab_pin.sym} 3380 1060 0 0 {name=l138 lab=outn}
C {devices/lab_pin.sym} 3420 1090 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 3420 1060 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1060 0 0 {name=MCNN2 l=0.25u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.476p ad=0.266p ps=3.48u pd=1.78u}
C {devices/lab_pin.sym} 3120 1030 0 1 {name=l141 lab=outn}
C {devices/lab_pin.sym} 3080 1060 0 0 {name=l142 lab=outp}
C {devices/lab_pin.sym} 3120 1090 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 3120 1060 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1060 0 0 {name=MCNP2 l=0.25u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.476p ad=0.266p ps=3.48u pd=1.78u}
C {devices/lab_pin.sym} 3720 1030 0 1 {name=l145 lab=outp}
C {devices/lab_pin.sym} 3680 1060 0 0 {name=l146 lab=outn}
C {devices/lab_pin.sym} 3720 1090 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 3720 1060 0 1 {name=l148 lab=vss}
T {outp rises when inp is above inn (outp sits on the xn side).} 2760 1310 0 0 0.25 0.25 {}
T {RESET} 2760 1360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1500 0 0 {name=MRXP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 2820 1470 0 1 {name=l149 lab=xp}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l150 lab=clk}
C {devices/lab_pin.sym} 2820 1530 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 2820 1500 0 1 {name=l152 lab=vss}
T {reset, clears within the high phase} 2760 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1500 0 0 {name=MRXN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 3120 1470 0 1 {name=l153 lab=xn}
C {devices/lab_pin.sym} 3080 1500 0 0 {name=l154 lab=clk}
C {devices/lab_pin.sym} 3120 1530 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 3120 1500 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1500 0 0 {name=MROP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 3420 1470 0 1 {name=l157 lab=outp}
C {devices/lab_pin.sym} 3380 1500 0 0 {name=l158 lab=clk}
C {devices/lab_pin.sym} 3420 1530 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 3420 1500 0 1 {name=l160 lab=vss}
T {reset} 3360 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1500 0 0 {name=MRON l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 3720 1470 0 1 {name=l161 lab=outn}
C {devices/lab_pin.sym} 3680 1500 0 0 {name=l162 lab=clk}
C {devices/lab_pin.sym} 3720 1530 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 3720 1500 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1500 0 0 {name=MDOP l=0.52u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 4020 1470 0 1 {name=l165 lab=outp}
C {devices/lab_pin.sym} 3980 1500 0 0 {name=l166 lab=en_b}
C {devices/lab_pin.sym} 4020 1530 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 4020 1500 0 1 {name=l168 lab=vss}
T {held low while disabled, L 0.52 um for little load} 3960 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 1500 0 0 {name=MDON l=0.52u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 4320 1470 0 1 {name=l169 lab=outn}
C {devices/lab_pin.sym} 4280 1500 0 0 {name=l170 lab=en_b}
C {devices/lab_pin.sym} 4320 1530 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 4320 1500 0 1 {name=l172 lab=vss}
T {DECISION GATING, dp} 6360 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 0 0 0 {name=MAPP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 6420 30 0 1 {name=l173 lab=outp_b}
C {devices/lab_pin.sym} 6380 0 0 0 {name=l174 lab=outp}
C {devices/lab_pin.sym} 6420 -30 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 6420 0 0 1 {name=l176 lab=vdd}
T {first detector, low threshold} 6360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 240 0 0 {name=MANP l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {devices/lab_pin.sym} 6420 210 0 1 {name=l177 lab=outp_b}
C {devices/lab_pin.sym} 6380 240 0 0 {name=l178 lab=outp}
C {devices/lab_pin.sym} 6420 270 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 6420 240 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 8800 0 0 0 {name=MZPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 8820 30 0 1 {name=l181 lab=outp_b}
C {devices/lab_pin.sym} 8780 0 0 0 {name=l182 lab=clk_i}
C {devices/lab_pin.sym} 8820 -30 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 8820 0 0 1 {name=l184 lab=vdd}
T {detector reset before next evaluation} 8760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 0 0 0 {name=MHPP l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {devices/lab_pin.sym} 6820 30 0 1 {name=l185 lab=outp_d}
C {devices/lab_pin.sym} 6780 0 0 0 {name=l186 lab=outp_b}
C {devices/lab_pin.sym} 6820 -30 0 1 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 6820 0 0 1 {name=l188 lab=vdd}
T {second detector} 6760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 240 0 0 {name=MHNP l=0.31u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 6820 210 0 1 {name=l189 lab=outp_d}
C {devices/lab_pin.sym} 6780 240 0 0 {name=l190 lab=outp_b}
C {devices/lab_pin.sym} 6820 270 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 6820 240 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 0 0 0 {name=MBIP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 7220 30 0 1 {name=l193 lab=dp_t}
C {devices/lab_pin.sym} 7180 0 0 0 {name=l194 lab=outn_d}
C {devices/lab_pin.sym} 7220 -30 0 1 {name=l195 lab=dp_s}
C {devices/lab_pin.sym} 7220 0 0 1 {name=l196 lab=vdd}
T {inhibit by the other side} 7160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 240 0 0 {name=MBJP l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {devices/lab_pin.sym} 7220 210 0 1 {name=l201 lab=dp}
C {devices/lab_pin.sym} 7180 240 0 0 {name=l202 lab=outn_d}
C {devices/lab_pin.sym} 7220 270 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 7220 240 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 8000 0 0 0 {name=MBQP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 8020 30 0 1 {name=l209 lab=dp_s}
C {devices/lab_pin.sym} 7980 0 0 0 {name=l210 lab=clk}
C {devices/lab_pin.sym} 8020 -30 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 8020 0 0 1 {name=l212 lab=vdd}
T {output NOR3, 6 um stack into cdac load} 7960 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 0 0 0 {name=MBPP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 8420 30 0 1 {name=l213 lab=dp}
C {devices/lab_pin.sym} 8380 0 0 0 {name=l214 lab=outp_b}
C {devices/lab_pin.sym} 8420 -30 0 1 {name=l215 lab=dp_t}
C {devices/lab_pin.sym} 8420 0 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 240 0 0 {name=MBNP l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {devices/lab_pin.sym} 8020 210 0 1 {name=l217 lab=dp}
C {devices/lab_pin.sym} 7980 240 0 0 {name=l218 lab=outp_b}
C {devices/lab_pin.sym} 8020 270 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 8020 240 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 240 0 0 {name=MBCP l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 8420 210 0 1 {name=l221 lab=dp}
C {devices/lab_pin.sym} 8380 240 0 0 {name=l222 lab=clk}
C {devices/lab_pin.sym} 8420 270 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 8420 240 0 1 {name=l224 lab=vss}
T {clk pulls the decision low} 8360 300 0 0 0.2 0.2 {}
T {dp needs outp above the detector threshold and outn_d low, and dn the
reverse. Both detectors could fire together only if the common-mode
plateau of the latch reached their threshold, which it stays below at
every corner. clk pulls both outputs low one gate after its rising edge.} 6360 490 0 0 0.25 0.25 {}
T {DECISION GATING, dn} 6360 680 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 820 0 0 {name=MAPN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 6420 850 0 1 {name=l225 lab=outn_b}
C {devices/lab_pin.sym} 6380 820 0 0 {name=l226 lab=outn}
C {devices/lab_pin.sym} 6420 790 0 1 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 6420 820 0 1 {name=l228 lab=vdd}
T {first detector, low threshold} 6360 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 1060 0 0 {name=MANN l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {devices/lab_pin.sym} 6420 1030 0 1 {name=l229 lab=outn_b}
C {devices/lab_pin.sym} 6380 1060 0 0 {name=l230 lab=outn}
C {devices/lab_pin.sym} 6420 1090 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 6420 1060 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 8800 820 0 0 {name=MZPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 8820 850 0 1 {name=l233 lab=outn_b}
C {devices/lab_pin.sym} 8780 820 0 0 {name=l234 lab=clk_i}
C {devices/lab_pin.sym} 8820 790 0 1 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 8820 820 0 1 {name=l236 lab=vdd}
T {detector reset before next evaluation} 8760 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 820 0 0 {name=MHPN l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {devices/lab_pin.sym} 6820 850 0 1 {name=l237 lab=outn_d}
C {devices/lab_pin.sym} 6780 820 0 0 {name=l238 lab=outn_b}
C {devices/lab_pin.sym} 6820 790 0 1 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 6820 820 0 1 {name=l240 lab=vdd}
T {second detector} 6760 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 1060 0 0 {name=MHNN l=0.31u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 6820 1030 0 1 {name=l241 lab=outn_d}
C {devices/lab_pin.sym} 6780 1060 0 0 {name=l242 lab=outn_b}
C {devices/lab_pin.sym} 6820 1090 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 6820 1060 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 820 0 0 {name=MBIN l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 7220 850 0 1 {name=l245 lab=dn_t}
C {devices/lab_pin.sym} 7180 820 0 0 {name=l246 lab=outp_d}
C {devices/lab_pin.sym} 7220 790 0 1 {name=l247 lab=dn_s}
C {devices/lab_pin.sym} 7220 820 0 1 {name=l248 lab=vdd}
T {inhibit by the other side} 7160 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 1060 0 0 {name=MBJN l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {devices/lab_pin.sym} 7220 1030 0 1 {name=l253 lab=dn}
C {devices/lab_pin.sym} 7180 1060 0 0 {name=l254 lab=outp_d}
C {devices/lab_pin.sym} 7220 1090 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} 7220 1060 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 8000 820 0 0 {name=MBQN l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 8020 850 0 1 {name=l261 lab=dn_s}
C {devices/lab_pin.sym} 7980 820 0 0 {name=l262 lab=clk}
C {devices/lab_pin.sym} 8020 790 0 1 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 8020 820 0 1 {name=l264 lab=vdd}
T {output NOR3, 6 um stack into cdac load} 7960 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 820 0 0 {name=MBPN l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 8420 850 0 1 {name=l265 lab=dn}
C {devices/lab_pin.sym} 8380 820 0 0 {name=l266 lab=outn_b}
C {devices/lab_pin.sym} 8420 790 0 1 {name=l267 lab=dn_t}
C {devices/lab_pin.sym} 8420 820 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 1060 0 0 {name=MBNN l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {devices/lab_pin.sym} 8020 1030 0 1 {name=l269 lab=dn}
C {devices/lab_pin.sym} 7980 1060 0 0 {name=l270 lab=outn_b}
C {devices/lab_pin.sym} 8020 1090 0 1 {name=l271 lab=vss}
C {devices/lab_pin.sym} 8020 1060 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 1060 0 0 {name=MBCN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 8420 1030 0 1 {name=l273 lab=dn}
C {devices/lab_pin.sym} 8380 1060 0 0 {name=l274 lab=clk}
C {devices/lab_pin.sym} 8420 1090 0 1 {name=l275 lab=vss}
C {devices/lab_pin.sym} 8420 1060 0 1 {name=l276 lab=vss}
T {clk pulls the decision low} 8360 1120 0 0 0.2 0.2 {}
T {HELD DECISION} 6360 1420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 1560 0 0 {name=MSPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 6420 1590 0 1 {name=l277 lab=q_m}
C {devices/lab_pin.sym} 6380 1560 0 0 {name=l278 lab=qb}
C {devices/lab_pin.sym} 6420 1530 0 1 {name=l279 lab=vdd}
C {devices/lab_pin.sym} 6420 1560 0 1 {name=l280 lab=vdd}
T {NOR latch, set by dp} 6360 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 1560 0 0 {name=MSPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 6820 1590 0 1 {name=l281 lab=q}
C {devices/lab_pin.sym} 6780 1560 0 0 {name=l282 lab=dn}
C {devices/lab_pin.sym} 6820 1530 0 1 {name=l283 lab=q_m}
C {devices/lab_pin.sym} 6820 1560 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 1800 0 0 {name=MSNA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {devices/lab_pin.sym} 6420 1770 0 1 {name=l285 lab=q}
C {devices/lab_pin.sym} 6380 1800 0 0 {name=l286 lab=dn}
C {devices/lab_pin.sym} 6420 1830 0 1 {name=l287 lab=vss}
C {devices/lab_pin.sym} 6420 1800 0 1 {name=l288 lab=vss}
T {strong set and reset for short pulses} 6360 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 1800 0 0 {name=MSNB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 6820 1770 0 1 {name=l289 lab=q}
C {devices/lab_pin.sym} 6780 1800 0 0 {name=l290 lab=qb}
C {devices/lab_pin.sym} 6820 1830 0 1 {name=l291 lab=vss}
C {devices/lab_pin.sym} 6820 1800 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 1560 0 0 {name=MSPC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 7220 1590 0 1 {name=l293 lab=qb_m}
C {devices/lab_pin.sym} 7180 1560 0 0 {name=l294 lab=q}
C {devices/lab_pin.sym} 7220 1530 0 1 {name=l295 lab=vdd}
C {devices/lab_pin.sym} 7220 1560 0 1 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 1560 0 0 {name=MSPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 7620 1590 0 1 {name=l297 lab=qb}
C {devices/lab_pin.sym} 7580 1560 0 0 {name=l298 lab=dp}
C {devices/lab_pin.sym} 7620 1530 0 1 {name=l299 lab=qb_m}
C {devices/lab_pin.sym} 7620 1560 0 1 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 1800 0 0 {name=MSNC l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {devices/lab_pin.sym} 7220 1770 0 1 {name=l301 lab=qb}
C {devices/lab_pin.sym} 7180 1800 0 0 {name=l302 lab=dp}
C {devices/lab_pin.sym} 7220 1830 0 1 {name=l303 lab=vss}
C {devices/lab_pin.sym} 7220 1800 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 1800 0 0 {name=MSND l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 7620 1770 0 1 {name=l305 lab=qb}
C {devices/lab_pin.sym} 7580 1800 0 0 {name=l306 lab=q}
C {devices/lab_pin.sym} 7620 1830 0 1 {name=l307 lab=vss}
C {devices/lab_pin.sym} 7620 1800 0 1 {name=l308 lab=vss}
T {WIRE LOADS} 560 1360 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 600 1500 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 600 1470 0 1 {name=l309 lab=clk}
C {devices/lab_pin.sym} 600 1530 0 1 {name=l310 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 940 1500 0 0 {name=CW2 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 940 1470 0 1 {name=l311 lab=clk_i}
C {devices/lab_pin.sym} 940 1530 0 1 {name=l312 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1620 1500 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l315 lab=en_b}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l316 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1960 1500 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1960 1470 0 1 {name=l317 lab=tail_m}
C {devices/lab_pin.sym} 1960 1530 0 1 {name=l318 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1700 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 600 1670 0 1 {name=l319 lab=tail}
C {devices/lab_pin.sym} 600 1730 0 1 {name=l320 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 940 1700 0 0 {name=CW7 model=cparasitic C=1.5f spiceprefix=X}
C {devices/lab_pin.sym} 940 1670 0 1 {name=l321 lab=xp}
C {devices/lab_pin.sym} 940 1730 0 1 {name=l322 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 1700 0 0 {name=CW8 model=cparasitic C=1.5f spiceprefix=X}
C {devices/lab_pin.sym} 1280 1670 0 1 {name=l323 lab=xn}
C {devices/lab_pin.sym} 1280 1730 0 1 {name=l324 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1620 1700 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1620 1670 0 1 {name=l325 lab=outp}
C {devices/lab_pin.sym} 1620 1730 0 1 {name=l326 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1960 1700 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1960 1670 0 1 {name=l327 lab=outn}
C {devices/lab_pin.sym} 1960 1730 0 1 {name=l328 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1900 0 0 {name=CW11 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 600 1870 0 1 {name=l329 lab=outp_b}
C {devices/lab_pin.sym} 600 1930 0 1 {name=l330 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 940 1900 0 0 {name=CW12 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 940 1870 0 1 {name=l331 lab=outn_b}
C {devices/lab_pin.sym} 940 1930 0 1 {name=l332 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 1900 0 0 {name=CW13 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 1280 1870 0 1 {name=l333 lab=outp_d}
C {devices/lab_pin.sym} 1280 1930 0 1 {name=l334 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1620 1900 0 0 {name=CW14 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 1620 1870 0 1 {name=l335 lab=outn_d}
C {devices/lab_pin.sym} 1620 1930 0 1 {name=l336 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1960 1900 0 0 {name=CW15 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 1960 1870 0 1 {name=l337 lab=dp_t}
C {devices/lab_pin.sym} 1960 1930 0 1 {name=l338 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2100 0 0 {name=CW16 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 600 2070 0 1 {name=l339 lab=dn_t}
C {devices/lab_pin.sym} 600 2130 0 1 {name=l340 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 940 2100 0 0 {name=CW17 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 940 2070 0 1 {name=l341 lab=dp}
C {devices/lab_pin.sym} 940 2130 0 1 {name=l342 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 2100 0 0 {name=CW18 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1280 2070 0 1 {name=l343 lab=dn}
C {devices/lab_pin.sym} 1280 2130 0 1 {name=l344 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1620 2100 0 0 {name=CW19 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1620 2070 0 1 {name=l345 lab=q}
C {devices/lab_pin.sym} 1620 2130 0 1 {name=l346 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1960 2100 0 0 {name=CW20 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1960 2070 0 1 {name=l347 lab=qb}
C {devices/lab_pin.sym} 1960 2130 0 1 {name=l348 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 1500 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1280 1470 0 1 {name=l313 lab=clk_d}
C {devices/lab_pin.sym} 1280 1530 0 1 {name=l314 lab=vss}
T {Estimated wiring, to be replaced by extraction.} 560 2260 0 0 0.25 0.25 {}
