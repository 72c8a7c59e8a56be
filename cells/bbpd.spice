* bbpd: bang-bang phase detector (korclk)
* A symmetric StrongARM-type arbiter: ref and div each act as clock and data of their own half, so
* the first rising edge wins and, with equal input edges, the balance point is zero skew by
* construction, whatever the latch delay, corner or supply (a ref-clocked sampler decides some 30 ps
* after ref's edge: see failures). The circuit maps onto itself under ref <-> div with oa <-> ob.
* Left half (oa) is pulled down by div, right half (ob) by ref, through a cross-coupled latch that
* regenerates the race. Each half is precharged high by a PMOS gated by the OTHER input: both halves
* precharge while both inputs are low; after a decision the loser's precharge stays off until the
* winner's input falls too, so neither ref falling while div is high nor a late div can re-arbitrate
* (one decision per pair of rising edges). For a large skew the winner fights its own precharge
* until the other edge arrives (ratioed, well below the inverter threshold).
* Output: two inverters read oa and ob (equal, state-independent loads on the two halves), their
* NMOS set and reset a weak cross-coupled keeper, which holds early while both halves precharge,
* i.e. until the next decision, a resolve time after the next ref rising edge (about 0.3 ns at
* 1 ps from balance at tt; an exact tie resolves on noise).
* early = 1: div's rising edge came before ref's (divider early).
* divb: not used by this detector; kept as a port (the divider's complementary output) with no load.
* Loads: ref and div each see one input NMOS and one precharge PMOS gate: equal, so their edges stay
* alike (each also clocks one PFD flop).
* Ports: ref div divb early vdda vssa. MOS count: 8 + 4 + 2 + 4 = 18.
.subckt bbpd ref div divb early vdda vssa
* ---- arbiter: div half (oa) and its mirror, the ref half (ob) ----
XMi1  p1   div  vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1      $ div input: twice the latch NMOS so the input, not the latch, sets the race
XMi2  n1   ref  vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1      $ ref input, equal to XMi1
XMl1  oa   ob   p1   vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1    $ latch NMOS: small, low capacitance on oa for a short resolve time
XMl2  ob   oa   n1   vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1    $ latch NMOS, equal to XMl1
XMl3  oa   ob   vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1    $ latch PMOS: holds the loser high
XMl4  ob   oa   vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1    $ latch PMOS, equal to XMl3
XMr1  oa   ref  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1   $ precharge of the div half, gated by ref: minimum, so a winner pulls well below it
XMr2  ob   div  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1   $ precharge of the ref half, gated by div: mirror of XMr1
* ---- output: inverters (isolation, threshold filter), set/reset NMOS, keeper ----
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
* ---- estimated wire loads (block not drawn yet) ----
Cw_oa oa vssa 1f      $ estimate: local node
Cw_ob ob vssa 1f      $ estimate: local node
Cw_e  early vssa 5f   $ estimate: route to the logic
Cw_eb earlyb vssa 1f  $ estimate: local node
.ends bbpd
