* ref and div each clock their own half and the first rising edge wins, so the balance point does
* not depend on the latch delay (a ref-clocked sampler balanced at +32.5 ps)
.subckt bbpd ref div early vdda vssa
* arbiter: div half (oa) and ref half (ob)
XMi1  p1   div  vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1      $ div input: twice the latch NMOS so the input, not the latch, sets the race
XMi2  n1   ref  vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1      $ ref input, equal to XMi1
XMl1  oa   ob   p1   vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1    $ latch NMOS: small, low capacitance on oa for a short resolve time
XMl2  ob   oa   n1   vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1    $ latch NMOS, equal to XMl1
XMl3  oa   ob   vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1    $ latch PMOS: holds the loser high
XMl4  ob   oa   vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1    $ latch PMOS, equal to XMl3
XMr1  oa   ref  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1   $ precharge of the div half, gated by ref: minimum, so a winner pulls well below it
XMr2  ob   div  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1   $ precharge of the ref half, gated by div: mirror of XMr1

* output inverters, set and reset, keeper
XMa1  da   oa   vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1   $ da = not oa: high once div has won; minimum load on oa
XMa2  da   oa   vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1   $ threshold below mid-supply: da rises only on a clear low (ignores the common dip)
XMb1  db   ob   vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1   $ db = not ob, mirror of XMa1
XMb2  db   ob   vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1   $ mirror of XMa2
XMs1  earlyb da vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1      $ set: pulls earlyb low (early high) when div has won; about 6x the keeper PMOS
XMs2  early  db vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1      $ reset: pulls early low when ref has won; equal to XMs1
XMk1  early  earlyb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 $ keeper NMOS: holds early low between decisions
XMk2  earlyb early  vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 $ equal
XMk3  early  earlyb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 $ keeper PMOS: minimum, overruled by the set NMOS; drives early high
XMk4  earlyb early  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 $ equal

* wire loads, estimated until drawn
Cw_oa oa vssa 1f
Cw_ob ob vssa 1f
Cw_e  early vssa 5f
Cw_eb earlyb vssa 1f
.ends bbpd
