v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=agora
format="*agora ring @name TIE=@@TIE | kind=@kind width=@width"
template="name=x1 kind=substrate width=0.5"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 40 -20 40 20 {}
L 4 40 20 -40 20 {}
L 4 -40 20 -40 -20 {}
L 4 -30 -10 30 -10 {}
L 4 30 -10 30 10 {}
L 4 30 10 -30 10 {}
L 4 -30 10 -30 -10 {}
L 4 0 20 0 40 {}
B 5 -2.5 37.5 2.5 42.5 {name=TIE dir=inout}
T {@name} 45 -20 0 0 0.2 0.2 {}
T {@kind ring} 45 -5 0 0 0.15 0.15 {}
