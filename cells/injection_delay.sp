* injection_delay
.subckt injection_delay in code0 code1 code2 code3 code4 code5 out vdd vss

* LATCH CLOCK
XM1 in_b in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; drives six latch gates only
XM2 in_b in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; half of the PMOS

* INPUT BUFFER
XM3 i1 in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; light load on ref_out
XM4 i1 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; half of the PMOS
XM5 i2 i1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u ; gives the first load node an inner edge like the others
XM6 i2 i1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; half of the PMOS

* LINE
XM7 n1 i2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u ; equal stages so every load node sees the same drive
XM8 n1 i2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; discharges a load node, sets the step with the unit load
XM9 n2 n1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u ; equal stage, as XM7
XM10 n2 n1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; equal stage, as XM8
XM11 n3 n2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u ; equal stage, as XM7
XM12 n3 n2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; discharges a load node, sets the step with the unit load
XM13 n4 n3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u ; equal stage, as XM7
XM14 n4 n3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; equal stage, as XM8
XM15 n5 n4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u ; equal stage, as XM7
XM16 n5 n4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; discharges a load node, sets the step with the unit load
XM17 n6 n5 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u ; equal stage, as XM7
XM18 n6 n5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; equal stage, as XM8
XM19 n7 n6 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u ; equal stage, as XM7
XM20 n7 n6 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; discharges a load node, sets the step with the unit load
XM21 n8 n7 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u ; equal stage, as XM7
XM22 n8 n7 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; equal stage, as XM8

* OUTPUT BUFFER
XM23 n9 n8 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u ; same input load as a line stage
XM24 n9 n8 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; half of the PMOS
XM25 out n9 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.45p as=2.9p pd=10.58u ps=21.16u ; drives the pulse gate input and wire, about 20 fF
XM26 out n9 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u ; half of the PMOS

* CODE LATCHES
* Two inverters ahead of each transmission gate hold back a code written just after a
* rising edge of in until the gate has closed. The latch node has no keeper, because it
* is rewritten every cycle and holds only while in is high.
XM27 h0 code0 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; long channel, delays a new code past the closing of the gate
XM28 h0 code0 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; long channel, as the PMOS
XM29 d0 h0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; restores the edge into the gate
XM30 d0 h0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; minimum width
XM31 s0 in_b d0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; transmission gate, open while in is low
XM32 s0 in d0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; transmission gate, as the NMOS
XM33 ctl0 s0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; holds the control line high, scaled with the bit's load
XM34 ctl0 s0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; returns the channel charge of the load, 0.5 um a unit
XM35 h1 code1 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; long channel, delays a new code past the closing of the gate
XM36 h1 code1 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; long channel, as the PMOS
XM37 d1 h1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; restores the edge into the gate
XM38 d1 h1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; minimum width
XM39 s1 in_b d1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; transmission gate, open while in is low
XM40 s1 in d1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; transmission gate, as the NMOS
XM41 ctl1 s1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; 0.25 um a unit of load
XM42 ctl1 s1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 0.5 um a unit of load
XM43 h2 code2 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; long channel, delays a new code past the closing of the gate
XM44 h2 code2 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; long channel, as the PMOS
XM45 d2 h2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; restores the edge into the gate
XM46 d2 h2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; minimum width
XM47 s2 in_b d2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; transmission gate, open while in is low
XM48 s2 in d2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; transmission gate, as the NMOS
XM49 ctl2 s2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 0.25 um a unit of load
XM50 ctl2 s2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 0.5 um a unit of load
XM51 h3 code3 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; long channel, delays a new code past the closing of the gate
XM52 h3 code3 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; long channel, as the PMOS
XM53 d3 h3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; restores the edge into the gate
XM54 d3 h3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; minimum width
XM55 s3 in_b d3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; transmission gate, open while in is low
XM56 s3 in d3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; transmission gate, as the NMOS
XM57 ctl3 s3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 0.25 um a unit of load
XM58 ctl3 s3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; 0.5 um a unit of load
XM59 h4 code4 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; long channel, delays a new code past the closing of the gate
XM60 h4 code4 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; long channel, as the PMOS
XM61 d4 h4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; restores the edge into the gate
XM62 d4 h4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; minimum width
XM63 s4 in_b d4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; transmission gate, open while in is low
XM64 s4 in d4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; transmission gate, as the NMOS
XM65 ctl4 s4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; 0.25 um a unit of load
XM66 ctl4 s4 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u ; 0.5 um a unit of load
XM67 h5 code5 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; long channel, delays a new code past the closing of the gate
XM68 h5 code5 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; long channel, as the PMOS
XM69 d5 h5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; restores the edge into the gate
XM70 d5 h5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; minimum width
XM71 s5 in_b d5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; transmission gate, open while in is low
XM72 s5 in d5 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; transmission gate, as the NMOS
XM73 ctl5 s5 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u ; 0.25 um a unit of load
XM74 ctl5 s5 vss vss sg13_lv_nmos w=16u l=0.13u ng=2 ad=2.32p as=4.64p pd=16.58u ps=33.16u ; 0.5 um a unit of load

* SWITCHED LOADS
* Every load sits on a node that falls after a rising edge of in, so all bits see the same
* NMOS drive. Each load is switched through its source and drain, and a channel forms only
* while its control line is low.
XM75 ctl0 n1 ctl0 vss sg13_lv_nmos w=1.15u l=0.3u ng=1 ad=0.3335p as=0.3335p pd=2.88u ps=2.88u ; 1 unit, one unit adds about 4 ps at slow
XM76 ctl1 n1 ctl1 vss sg13_lv_nmos w=2.3u l=0.3u ng=1 ad=0.667p as=0.667p pd=5.18u ps=5.18u ; 2 units
XM77 ctl2 n1 ctl2 vss sg13_lv_nmos w=4.6u l=0.3u ng=1 ad=1.334p as=1.334p pd=9.78u ps=9.78u ; 4 units
XM78 ctl3 n1 ctl3 vss sg13_lv_nmos w=9.2u l=0.3u ng=2 ad=1.334p as=2.668p pd=9.78u ps=19.56u ; 8 units
XM79 ctl4 n3 ctl4 vss sg13_lv_nmos w=18.4u l=0.3u ng=4 ad=2.668p as=4.002p pd=19.56u ps=29.34u ; 16 units
XM80 ctl5 n5 ctl5 vss sg13_lv_nmos w=18.4u l=0.3u ng=4 ad=2.668p as=4.002p pd=19.56u ps=29.34u ; 16 of the 32 units, split so no node carries more than 16
XM81 ctl5 n7 ctl5 vss sg13_lv_nmos w=18.4u l=0.3u ng=4 ad=2.668p as=4.002p pd=19.56u ps=29.34u ; the other 16 units

.ends injection_delay
