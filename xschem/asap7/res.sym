v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=resistor
format="@name @pinlist \{res_scale*@value \} m=@m"
template="name=R1 value=1k m=1"}
V {}
S {}
E {}
L 4 0 -30 0 -15 {}
L 4 0 15 0 30 {}
B 4 -5 -15 5 15 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=m dir=inout}
T {@name} 10 -15 0 0 0.2 0.2 {}
T {@value} 10 0 0 0 0.15 0.15 {}
