.subckt startup VDD VSS PB PC PCAS TG TAIL SENSE INJ PUSH

* always-on chain, one pfet and two nfet diodes, 0.69 nA at tt
* 0.06 nA at ss 0 C 1.6 V and 5.7 nA at ff 70 C 1.95 V; nfets at W 0.5 because
* the 0.42 um ss bin has no operating point at zero bias
* the pfet diode is two stacks of two 0.42/20 segments, four times the area of one, for matching
XMcp1 on1 on1 cp1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMcp2 cp1 on1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMcp3 on1 on1 cp2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMcp4 cp2 on1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMcn1 on1 on1 on2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMcn2 on2 on2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* always-on pull toward injection, half the chain, two stacks of four segments
* it sets most of the release threshold at ff 70 C, so it is drawn at eight segments for matching
XMloa1 kick on1 loa1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMloa2 loa1 on1 loa2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMloa3 loa2 on1 loa3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMloa4 loa3 on1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMlob1 kick on1 lob1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMlob2 lob1 on1 lob2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMlob3 lob2 on1 lob3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMlob4 lob3 on1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sense of the mref branch, copied once into an nfet diode
XMr SENSE SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs sn SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsd sn sn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense pull-down on kick, eight units
* more gain holds kick down against the rising supply of a slow sag and leaves the loops to recover alone
* release while injecting needs 0.33 nA of sense current at tt, 0.32 nA at ss 0 C and 0.57 nA at
* ff 70 C 1.95 V, where the always-on pull is largest, against 0.69 to 0.73 nA settled; over 30
* mismatch samples of this block, with the sense device's own 0.4 mV added, that threshold spreads
* by 5.8%, 6.0% and 5.0% sigma, so release holds by 19, 20 and 5 sigma
XMk1 kick sn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk2 kick sn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk3 kick sn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk4 kick sn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk5 kick sn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk6 kick sn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk7 kick sn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk8 kick sn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* kick follows a returning supply, so every dip ends in injection
* 1.6 pF outweighs the sense pull-down for a 1 ms return with the drawn parasitics: after a
* sag to 0.6 V at ss 0 C, the loops' partial recovery holds kick below the inverter at 1.0 pF
* and lets it through at 1.15 pF, so 1.6 pF keeps a third in hand; it lies over the pfet rows
XCk kick VDD sky130_fd_pr__cap_mim_m3_1 W=28 L=28

* kick clamp, two long diodes
* kick rests near 1.1 V while injecting, so the sense discharges the capacitor over about half the
* supply and release follows the threshold sooner; they pass about 1 pA at the inverter threshold
XMkc1 kick kick kc VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMkc2 kc kc VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* kickb low and kickd high while injecting
* weak pfet and strong nfet put the threshold near the nfet threshold voltage, so that
* kick resting half way between its pull-up and a dead loop's leftover sense current still injects
XMi1p kickb kick VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi1n kickb kick VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMi2p kickd kickb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi2n kickd kickb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* injection reference, on only while injecting
* the strong-inversion pfet feeds two diodes at about two threshold voltages, and the long nfet
* on that voltage gives 40 nA at tt, 41 nA at ss 0 C and 32 nA at ff 70 C
* the diodes run in moderate inversion, where their voltage falls less with temperature, so the
* reference spans 19 nA (sf 70 C 1.6 V) to 61 nA (fs 0 C 1.95 V) and the pulls and the gate
* precharge stay strong enough hot at low supply for the bias loop to finish in time
XMst1 st kickb st1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMst2 st1 kickb st2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMst3 st2 kickb st3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMst4 st3 kickb st4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMst5 st4 kickb st5 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMst6 st5 kickb st6 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMst7 st6 kickb st7 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMst8 st7 kickb st8 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMst9 st8 kickb st9 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMst10 st9 kickb st10 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMst11 st10 kickb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd1 st st sd VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd2 sd sd VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo1 pp st o1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMo2 o1 st o2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMo3 o2 st o3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMo4 o3 st o4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMo5 o4 st o5 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMo6 o5 st o6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMo7 o6 st o7 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMo8 o7 st o8 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMo9 o8 st o9 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMo10 o9 st o10 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMo11 o10 st o11 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMo12 o11 st o12 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMo13 o12 st o13 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMo14 o13 st o14 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMo15 o14 st o15 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMo16 o15 st o16 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMo17 o16 st o17 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMo18 o17 st o18 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMo19 o18 st o19 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMo20 o19 st o20 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMo21 o20 st o21 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMo22 o21 st VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* released, the diodes would sit on the leakage of the off pfet and keep the nfet half on
XMstr st kickb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference units, an eighth of the reference each (5.0 nA at tt)
XMpp1 pp pp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpp2 pp pp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpp3 pp pp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpp4 pp pp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpp5 pp pp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpp6 pp pp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpp7 pp pp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpp8 pp pp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb1 bs pp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb2 bs pp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb3 bs pp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb4 bs pp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb5 bs pp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb6 bs pp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb7 bs pp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb8 bs pp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbs1 bs bs VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbs2 bs bs VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbs3 bs bs VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbs4 bs bs VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbs5 bs bs VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbs6 bs bs VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbs7 bs bs VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbs8 bs bs VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* release threshold while injecting, a quarter of a unit against eight sense units
* a third of a unit with this reference needs 0.61 nA of the settled 0.73 nA at ff 70 C 1.95 V
XMhi1 kick pp hi1 VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhi2 hi1 pp hi2 VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhi3 hi2 pp hi3 VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhi4 hi3 pp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clamp levels, a replica at half the bias unit's w/l
* half a reference unit puts PB's clamp below the final density, so the bias loop finishes alone;
* a full unit starts ss 0 C faster but peaks past 3 at ss 0 C 1.95 V, Gc sits higher so PC is pulled less
XMrep R R VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMlev G G R R sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMirep1 G bs irep VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMirep2 irep bs VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlevc Gc Gc R R sky130_fd_pr__pfet_01v8_lvt W=14 L=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMirepc Gc bs VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the pulls return through INJ and the follower draws from PUSH, which the level above joins
* to VSS and VDD, so that testbenches can read what the start-up pulls and pushes

* clamped pulls on PB and PC, hard while a line sits near VDD and fading below the clamp level
* lvt in wells of their own on the source, because body effect at a gate line near 0.6 V
* leaves a standard pfet off at ss 0 C
XMclb xb G PB PB sky130_fd_pr__pfet_01v8_lvt W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMswb xb kickd INJ VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclc xc Gc PC PC sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswc xc kickd INJ VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* one unit from PCAS turns the pfet cascodes on before PB is low
XMpcs xp bs INJ VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswp PCAS kickd xp VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* two units from the pair tail pull the load line down sooner
* more lifts VCTAT while injecting and the peak with it
XMtb1 xt bs INJ VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtb2 xt bs INJ VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswt TAIL kickd xt VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* triode gate precharge, a follower from a gate diode replica
* six of the gate diode's 24 segments at three units sit below the final gate voltage at every corner,
* so the follower only hurries the gate, which otherwise settles in about 0.3 ms
XMgr1 gg pp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgr2 gg pp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgr3 gg pp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr gg gg gx VSS sky130_fd_pr__nfet_01v8_lvt W=9 L=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMgx1 gx gx gx1 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMgx2 gx1 gx gx2 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMgx3 gx2 gx gx3 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMgx4 gx3 gx gx4 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMgx5 gx4 gx gx5 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMgx6 gx5 gx VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

* follower at a ninth of the replica's width, biased by half a unit pulled from TG
* the pull also brakes the gate while injecting, and more of it kicks the gate up at release
XMfol PUSH gg TG VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtgb1 xg bs tgb VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtgb2 tgb bs INJ VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtgs TG kickd xg VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a quarter unit more brake keeps the gate below its final value at ff 70 C, where
* the larger bias lines otherwise leave it high at release and slow to settle
XMtgb3 xg2 bs tgb2 VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtgb4 tgb2 bs tgb3 VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtgb5 tgb3 bs tgb4 VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtgb6 tgb4 bs INJ VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtgs2 TG kickd xg2 VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
