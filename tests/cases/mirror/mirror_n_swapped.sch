v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {agora_mirror.sym} 0 0 0 0 {name=x1 type=nmos w=4 l=2 wc=4 lc=1 ratio=1,2,4 dummies=1 sensitive=1 diode=reference}
