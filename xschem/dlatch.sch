v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dlatch: transparent while ck is high, q follows d} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=d}
C {ipin.sym} 0 -170 0 0 {name=p2 lab=ck}
C {ipin.sym} 0 -140 0 0 {name=p3 lab=ckb}
C {opin.sym} 200 -200 0 0 {name=p4 lab=q}
C {iopin.sym} 200 -170 0 0 {name=p5 lab=vdd}
C {iopin.sym} 200 -140 0 0 {name=p6 lab=vss}
T {input clocked inverter, 3 fins: drives mb against the 1-fin keeper with margin} 0 -60 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=d}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=np1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7/pfet.sym} 0 100 0 0 {name=N2 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 20 70 0 0 {name=l6 lab=np1}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=mb}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vdd}
C {asap7/nfet.sym} 0 200 0 0 {name=N3 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} -20 200 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 20 170 0 0 {name=l10 lab=mb}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=nn1}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
C {asap7/nfet.sym} 0 300 0 0 {name=N4 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} -20 300 0 0 {name=l13 lab=d}
C {lab_pin.sym} 20 270 0 0 {name=l14 lab=nn1}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=vss}
T {output inverter, 3 fins: drives the next stage and its wire} 300 -60 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 300 0 0 0 {name=N5 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 280 0 0 0 {name=l17 lab=mb}
C {lab_pin.sym} 320 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l19 lab=q}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=vdd}
C {asap7/nfet.sym} 300 100 0 0 {name=N6 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 280 100 0 0 {name=l21 lab=mb}
C {lab_pin.sym} 320 70 0 0 {name=l22 lab=q}
C {lab_pin.sym} 320 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l24 lab=vss}
T {keeper clocked inverter, 1 fin: holds mb while ck is low, weak so the input wins} 600 -60 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 600 0 0 0 {name=N7 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 580 0 0 0 {name=l25 lab=q}
C {lab_pin.sym} 620 -30 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=kp1}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vdd}
C {asap7/pfet.sym} 600 100 0 0 {name=N8 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 580 100 0 0 {name=l29 lab=ck}
C {lab_pin.sym} 620 70 0 0 {name=l30 lab=kp1}
C {lab_pin.sym} 620 130 0 0 {name=l31 lab=mb}
C {lab_pin.sym} 620 100 0 0 {name=l32 lab=vdd}
C {asap7/nfet.sym} 600 200 0 0 {name=N9 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 580 200 0 0 {name=l33 lab=ckb}
C {lab_pin.sym} 620 170 0 0 {name=l34 lab=mb}
C {lab_pin.sym} 620 230 0 0 {name=l35 lab=kn1}
C {lab_pin.sym} 620 200 0 0 {name=l36 lab=vss}
C {asap7/nfet.sym} 600 300 0 0 {name=N10 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 580 300 0 0 {name=l37 lab=q}
C {lab_pin.sym} 620 270 0 0 {name=l38 lab=kn1}
C {lab_pin.sym} 620 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l40 lab=vss}
T {local wire loads, 0.15 fF on each net} 900 -60 0 0 0.25 0.25 {}
C {asap7/cap.sym} 900 0 0 0 {name=C1 value=0.15f}
C {lab_pin.sym} 900 -30 0 0 {name=l41 lab=mb}
C {lab_pin.sym} 900 30 0 0 {name=l42 lab=vss}
C {asap7/cap.sym} 1000 0 0 0 {name=C2 value=0.15f}
C {lab_pin.sym} 1000 -30 0 0 {name=l43 lab=np1}
C {lab_pin.sym} 1000 30 0 0 {name=l44 lab=vss}
C {asap7/cap.sym} 1100 0 0 0 {name=C3 value=0.15f}
C {lab_pin.sym} 1100 -30 0 0 {name=l45 lab=nn1}
C {lab_pin.sym} 1100 30 0 0 {name=l46 lab=vss}
C {asap7/cap.sym} 1200 0 0 0 {name=C4 value=0.15f}
C {lab_pin.sym} 1200 -30 0 0 {name=l47 lab=kp1}
C {lab_pin.sym} 1200 30 0 0 {name=l48 lab=vss}
C {asap7/cap.sym} 1300 0 0 0 {name=C5 value=0.15f}
C {lab_pin.sym} 1300 -30 0 0 {name=l49 lab=kn1}
C {lab_pin.sym} 1300 30 0 0 {name=l50 lab=vss}
C {asap7/cap.sym} 1400 0 0 0 {name=C6 value=0.15f}
C {lab_pin.sym} 1400 -30 0 0 {name=l51 lab=q}
C {lab_pin.sym} 1400 30 0 0 {name=l52 lab=vss}
