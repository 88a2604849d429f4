v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @@VDD @@VSS @@CK @@R @@RB @@Q pfd_flop"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=VDD dir=inout}
B 5 -62.5 -12.5 -57.5 -7.5 {name=VSS dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=CK dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=R dir=in}
B 5 57.5 27.5 62.5 32.5 {name=RB dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Q dir=out}
T {@name} -20 -60 0 0 0.2 0.2 {}
T {pfd_flop} -30 -10 0 0 0.2 0.2 {}
T {VDD} -55 -37 0 0 0.15 0.15 {}
T {VSS} -55 -17 0 0 0.15 0.15 {}
T {CK} -55 3 0 0 0.15 0.15 {}
T {R} -55 23 0 0 0.15 0.15 {}
T {RB} 35 23 0 0 0.15 0.15 {}
T {Q} 45 -7 0 0 0.15 0.15 {}
