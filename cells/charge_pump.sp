.subckt charge_pump up up_b dn dn_b cp_en preset icp0 icp1 vctrl vmid ibias vdd vss

* CONTROL GATES
* cp_en low opens every code switch. The replica and its amplifier stay on, so vbp is settled
* when the pump is enabled again.
XMIcpenn cp_en_b cp_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum
XMIcpenp cp_en_b cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; static, minimum
XMG0pa en0_b icp0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; static nand, minimum
XMG0pb en0_b cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; static nand, minimum
XMG0na en0_b icp0 g0x vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static nand, minimum
XMG0nb g0x cp_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static nand, minimum
XMG0in en0 en0_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum
XMG0ip en0 en0_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; static, minimum
XMG1pa en1_b icp1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; static nand, minimum
XMG1pb en1_b cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; static nand, minimum
XMG1na en1_b icp1 g1x vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static nand, minimum
XMG1nb g1x cp_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static nand, minimum
XMG1in en1 en1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum
XMG1ip en1 en1_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; static, minimum

* NMOS REFERENCE
XMNref ibias ibias sref vss sg13_lv_nmos w=6u l=4u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u ; half unit, long for matching
XMNrefs sref vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; copy of a code switch

* REPLICA BRANCH
XMPrs prs vss vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; copy of a code switch
XMPr prd vbp prs vdd sg13_lv_pmos w=40u l=2u ng=4 m=2 ad=5.8p as=8.7p pd=41.16u ps=61.74u ; one 50 uA unit, 160 um2 for matching
XMPrx replica vss prd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u ; half the up switch, as one unit of two
XMNrx replica vdd nrd vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u ; half the down switch, as one unit of two
XMNr nrd ibias nrs vss sg13_lv_nmos w=6u l=4u ng=1 m=2 ad=1.74p as=1.74p pd=12.58u ps=12.58u ; one 50 uA unit, 48 um2 for matching
XMNrs nrs vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=2 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; copy of a code switch

* UP SOURCES
XMPsa psa cp_en_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; code switch, 5 mV drop
XMPa pd vbp psa vdd sg13_lv_pmos w=40u l=2u ng=4 m=2 ad=5.8p as=8.7p pd=41.16u ps=61.74u ; one unit, as the replica
XMPsb psb en0_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; code switch, 5 mV drop
XMPb pd vbp psb vdd sg13_lv_pmos w=40u l=2u ng=4 m=2 ad=5.8p as=8.7p pd=41.16u ps=61.74u ; one unit, as the replica
XMPsc psc en1_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=4 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; code switch, 5 mV drop
XMPc pd vbp psc vdd sg13_lv_pmos w=40u l=2u ng=4 m=4 ad=5.8p as=8.7p pd=41.16u ps=61.74u ; two units, as the replica

* DOWN SOURCES
XMNa nd ibias nsa vss sg13_lv_nmos w=6u l=4u ng=1 m=2 ad=1.74p as=1.74p pd=12.58u ps=12.58u ; one unit, as the replica
XMNsa nsa cp_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=2 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; code switch, 5 mV drop
XMNb nd ibias nsb vss sg13_lv_nmos w=6u l=4u ng=1 m=2 ad=1.74p as=1.74p pd=12.58u ps=12.58u ; one unit, as the replica
XMNsb nsb en0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=2 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; code switch, 5 mV drop
XMNc nd ibias nsc vss sg13_lv_nmos w=6u l=4u ng=1 m=4 ad=1.74p as=1.74p pd=12.58u ps=12.58u ; two units, as the replica
XMNsc nsc en1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=4 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; code switch, 5 mV drop

* SWITCH DRIVERS
* With cp_en low both output switches open and both dump switches close. The source drains then
* follow the dump node, which the buffer holds at vctrl, so the open switches leak little.
* The nand and nor are sized for equal charge per cycle at equal up and dn pulses, not for
* equal delay, because switch charge injection enters as well.
XMDupa gup up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; nand, set for charge balance
XMDupb gup cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; nand, as XMDupa
XMDupc gup up xup vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; nand, series pair
XMDupd xup cp_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; nand, series pair
XMDuda xupd up_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; nor, series pair
XMDudb gupd cp_en_b xupd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; nor, series pair
XMDudc gupd up_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; nor
XMDudd gupd cp_en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; nor
XMDdna xdn dn_b vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u ; nor, series pair, fast rise
XMDdnb gdn cp_en_b xdn vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u ; nor, series pair, fast rise
XMDdnc gdn dn_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u ; nor, set for charge balance
XMDdnd gdn cp_en_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u ; nor, as XMDdnc
XMDdda gdnd dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; nand
XMDddb gdnd cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; nand
XMDddc gdnd dn xdnd vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; nand, series pair
XMDddd xdnd cp_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; nand, series pair

* STEERING SWITCHES
* Idle currents go to the dump node, where up and down cancel and the buffer holds vctrl, so
* little charge is shared when a pulse starts.
XMup vctrl gup pd vdd sg13_lv_pmos w=12u l=0.13u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u ; its junction sets the off leakage
XMupd dump gupd pd vdd sg13_lv_pmos w=12u l=0.13u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u ; as XMup
XMdn vctrl gdn nd vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u ; half of XMup, similar channel charge
XMdnd dump gdnd nd vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u ; as XMdn

* REPLICA AMPLIFIER
* Two five-transistor stages of opposite type share the output, so the loop holds the replica
* node at vctrl over the whole window. The Miller capacitor splits the poles of vbp and replica.
XMA1 amn replica atn vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; NMOS pair, long for a low tail node
XMA2 vbp vctrl atn vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; NMOS pair, lets vbp reach 0.35 V
XMA3 amn amn vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; load
XMA4 vbp amn vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; load
XMA5 atn ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 8 uA tail from the reference
XMA6 amp replica atp vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u ; PMOS pair, 8 um2 for offset
XMA7 vbp vctrl atp vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u ; PMOS pair
XMA8 amp amp vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; load
XMA9 vbp amp vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; load
XMA10 atp pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; 8 uA tail
XMA11 pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; diode for the PMOS tails
XMA12 pbias ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 8 uA into the diode
XCc vbp replica cap_cmim w=28u l=28u ; 1.2 pF, about 25 % overshoot on a step

* DUMP BUFFER
* A weak follower of the same two-pair form. It only supplies the small difference of the idle
* currents, and the capacitor carries the dump node through each pulse.
XMB1 bmn vctrl btn vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; NMOS pair
XMB2 dump dump btn vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; NMOS pair
XMB3 bmn bmn vdd vdd sg13_lv_pmos w=8u l=2u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u ; load, wide for headroom at the top
XMB4 dump bmn vdd vdd sg13_lv_pmos w=8u l=2u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u ; load, wide for headroom at the top
XMB5 btn ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 8 uA tail
XMB6 bmp vctrl btp vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u ; PMOS pair
XMB7 dump dump btp vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u ; PMOS pair
XMB8 bmp bmp vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; load, wide for headroom at the bottom
XMB9 dump bmp vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; load, wide for headroom at the bottom
XMB10 btp pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; 8 uA tail
XCd dump vss cap_cmim w=36u l=36u ; 2 pF, 25 mV droop in a 0.5 ns pulse

* PRESET
* NMOS only, because a PMOS junction on vctrl would add leakage at 125 C.
XMpre vctrl preset vmid vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; under 1 kohm at vmid

.ends charge_pump
