v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=pmos
format="@name @pinlist @model l=@l nfin=@nfin m=@m asej=\{7.29e-16*@nfin \} adej=\{7.29e-16*@nfin \} psej=\{5.4e-08+5.4e-08*@nfin \} pdej=\{5.4e-08+5.4e-08*@nfin \}"
template="name=N1 model=pmos_rvt l=20n nfin=2 m=1"}
V {}
S {}
E {}
L 4 7.5 -22.5 7.5 22.5 {}
L 4 -20 0 2.5 0 {}
L 4 20 -30 20 -17.5 {}
L 4 20 17.5 20 30 {}
L 4 2.5 -15 2.5 15 {}
L 4 7.5 -17.5 20 -17.5 {}
L 4 7.5 17.5 20 17.5 {}
L 4 7.5 0 20 0 {}
B 5 17.5 -32.5 22.5 -27.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 27.5 22.5 32.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
T {@name} 25 -30 0 0 0.2 0.2 {}
T {nfin=@nfin} 25 -15 0 0 0.15 0.15 {}
T {@model} 25 10 0 0 0.15 0.15 {}
