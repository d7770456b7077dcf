v {xschem version=3.4.8RC file_version=1.3
* written by tools/tia10_views.py from design/tia10/sizes.toml
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -200 40 0 0 {name=p2 lab=out}
C {opin.sym} -200 80 0 0 {name=p3 lab=ref}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1 l=1u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=in}
C {lab_pin.sym} 220 0 0 0 {name=l9 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 0 0 0 {name=MD1 l=1u w=20u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 400 30 0 0 {name=l12 lab=n1}
C {lab_pin.sym} 360 0 0 0 {name=l13 lab=n1}
C {lab_pin.sym} 400 0 0 0 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN1 l=1u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l16 lab=n1}
C {lab_pin.sym} 220 230 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=in}
C {lab_pin.sym} 220 200 0 0 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP2 l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 580 0 0 0 {name=l23 lab=n1}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MD2 l=1u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l27 lab=n2}
C {lab_pin.sym} 760 0 0 0 {name=l28 lab=n2}
C {lab_pin.sym} 800 0 0 0 {name=l29 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN2 l=1u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l31 lab=n2}
C {lab_pin.sym} 620 230 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l33 lab=n1}
C {lab_pin.sym} 620 200 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP3 l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 1020 30 0 0 {name=l37 lab=out}
C {lab_pin.sym} 980 0 0 0 {name=l38 lab=n2}
C {lab_pin.sym} 1020 0 0 0 {name=l39 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 0 0 0 {name=MD3 l=1u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1200 30 0 0 {name=l42 lab=out}
C {lab_pin.sym} 1160 0 0 0 {name=l43 lab=out}
C {lab_pin.sym} 1200 0 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MN3 l=1u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l46 lab=out}
C {lab_pin.sym} 1020 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l48 lab=n2}
C {lab_pin.sym} 1020 200 0 0 {name=l49 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPR l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1420 30 0 0 {name=l52 lab=ref}
C {lab_pin.sym} 1380 0 0 0 {name=l53 lab=ref}
C {lab_pin.sym} 1420 0 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 0 0 0 {name=MDR l=1u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1600 30 0 0 {name=l57 lab=ref}
C {lab_pin.sym} 1560 0 0 0 {name=l58 lab=ref}
C {lab_pin.sym} 1600 0 0 0 {name=l59 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MNR l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l61 lab=ref}
C {lab_pin.sym} 1420 230 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1380 200 0 0 {name=l63 lab=ref}
C {lab_pin.sym} 1420 200 0 0 {name=l64 lab=vss}
C {sg13g2_pr/rppd.sym} 200 500 0 0 {name=R1 w=0.5u l=13u model=rppd body=vss spiceprefix=X b=0 m=1 value=6819.84}
C {lab_pin.sym} 200 470 0 0 {name=l66 lab=out}
C {lab_pin.sym} 200 530 0 0 {name=l67 lab=rf1}
C {sg13g2_pr/rppd.sym} 320 500 0 0 {name=R2 w=0.5u l=13u model=rppd body=vss spiceprefix=X b=0 m=1 value=6819.84}
C {lab_pin.sym} 320 470 0 0 {name=l69 lab=rf1}
C {lab_pin.sym} 320 530 0 0 {name=l70 lab=rf2}
C {sg13g2_pr/rppd.sym} 440 500 0 0 {name=R3 w=0.5u l=13u model=rppd body=vss spiceprefix=X b=0 m=1 value=6819.84}
C {lab_pin.sym} 440 470 0 0 {name=l72 lab=rf2}
C {lab_pin.sym} 440 530 0 0 {name=l73 lab=rf3}
C {sg13g2_pr/rppd.sym} 560 500 0 0 {name=R4 w=0.5u l=13u model=rppd body=vss spiceprefix=X b=0 m=1 value=6819.84}
C {lab_pin.sym} 560 470 0 0 {name=l75 lab=rf3}
C {lab_pin.sym} 560 530 0 0 {name=l76 lab=rf4}
C {sg13g2_pr/rppd.sym} 680 500 0 0 {name=R5 w=0.5u l=13u model=rppd body=vss spiceprefix=X b=0 m=1 value=6819.84}
C {lab_pin.sym} 680 470 0 0 {name=l78 lab=rf4}
C {lab_pin.sym} 680 530 0 0 {name=l79 lab=rf5}
C {sg13g2_pr/rppd.sym} 800 500 0 0 {name=R6 w=0.5u l=13u model=rppd body=vss spiceprefix=X b=0 m=1 value=6819.84}
C {lab_pin.sym} 800 470 0 0 {name=l81 lab=rf5}
C {lab_pin.sym} 800 530 0 0 {name=l82 lab=rf6}
C {sg13g2_pr/rppd.sym} 920 500 0 0 {name=R7 w=0.5u l=13u model=rppd body=vss spiceprefix=X b=0 m=1 value=6819.84}
C {lab_pin.sym} 920 470 0 0 {name=l84 lab=rf6}
C {lab_pin.sym} 920 530 0 0 {name=l85 lab=rf7}
C {sg13g2_pr/rppd.sym} 1040 500 0 0 {name=R8 w=0.5u l=13u model=rppd body=vss spiceprefix=X b=0 m=1 value=6819.84}
C {lab_pin.sym} 1040 470 0 0 {name=l87 lab=rf7}
C {lab_pin.sym} 1040 530 0 0 {name=l88 lab=in}
C {sg13g2_pr/cap_cmim.sym} 1280 500 0 0 {name=CF model=cap_cmim w=7.16u l=7.16u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 470 0 0 {name=l90 lab=out}
C {lab_pin.sym} 1280 530 0 0 {name=l91 lab=in}
C {sg13g2_pr/cap_cmim.sym} 1400 500 0 0 {name=CM model=cap_cmim w=4.42u l=4.42u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 470 0 0 {name=l93 lab=n2}
C {lab_pin.sym} 1400 530 0 0 {name=l94 lab=in}
