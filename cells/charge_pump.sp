.subckt charge_pump up up_b dn dn_b cp_en preset icp0 icp1 bal0 bal1 bal2 bal3 bal4 bal5 bal6 bal7 vctrl vmid ibias vdd vss

* ENABLE
XMIa cp_en_b cp_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum
XMIb cp_en_b cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; static, minimum

* DOWN SOURCES
XMNref ibias ibias vss vss sg13_lv_nmos w=12u l=2u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u ; 25 uA diode, half a unit
XMNa ns ibias vss vss sg13_lv_nmos w=12u l=2u ng=1 m=2 ad=3.48p as=3.48p pd=24.58u ps=24.58u ; base 50 uA unit, 0.17 V saturation for the window bottom
XMNb ns ibias nsb vss sg13_lv_nmos w=12u l=2u ng=1 m=2 ad=3.48p as=3.48p pd=24.58u ps=24.58u ; icp0 unit, as XMNa
XMNsb nsb icp0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; code switch, 4 mV drop
XMNc ns ibias nsc vss sg13_lv_nmos w=12u l=2u ng=1 m=4 ad=3.48p as=3.48p pd=24.58u ps=24.58u ; icp1 unit, twice XMNa
XMNsc nsc icp1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=4 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; twice XMNsb, same drop

* UP SOURCE
* One device for every code. The replica amplifier sets vbp for the coded down current.
XMP ps vbp vdd vdd sg13_lv_pmos w=40u l=2u ng=4 m=8 ad=5.8p as=8.7p pd=41.16u ps=61.74u ; 200 uA at the window top, 640 um2 for matching

* SOURCE STEERING
* cp_en moves the source currents between the switches and the dump node, so the sources never
* leave saturation and no edge of a pulse passes through an enable gate. The disabled path
* copies the closed dump switch, so the sources and the dump node rest at the same voltages in
* both states and the dump node keeps following vctrl.
XMNe ns cp_en nd vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; 39 mV at 100 uA, vctrl 0.6 V
XMNo ns cp_en_b ndo vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; as XMNe, while disabled
XMNx dump vdd ndo vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; copy of the closed XMdnd
XMPe ps cp_en_b pd vdd sg13_lv_pmos w=12u l=0.13u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u ; 46 mV at 100 uA, vctrl 0.6 V
XMPo ps cp_en pdo vdd sg13_lv_pmos w=12u l=0.13u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u ; as XMPe, while disabled
XMPx dump vss pdo vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=2 ad=0.87p as=0.87p pd=6.58u ps=6.58u ; copy of the closed XMupd

* REPLICA
* Half of the main sources with the same code switches, and half-size copies of the closed
* enable and steering switches, so the replica sees the drops of the main branch.
XMRa rns ibias vss vss sg13_lv_nmos w=12u l=2u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u ; half of XMNa
XMRb rns ibias rsb vss sg13_lv_nmos w=12u l=2u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u ; half of XMNb
XMRsb rsb icp0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; half of XMNsb, same finger width
XMRc rns ibias rsc vss sg13_lv_nmos w=12u l=2u ng=1 m=2 ad=3.48p as=3.48p pd=24.58u ps=24.58u ; half of XMNc
XMRsc rsc icp1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; half of XMNsc
XMRne rns vdd rnd vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; half of XMNe
XMNrx replica vdd rnd vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; half of XMdn
XMPrx replica vss rpd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u ; half of XMup
XMRpe rps vss rpd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u ; half of XMPe
XMPr rps vbp vdd vdd sg13_lv_pmos w=40u l=2u ng=4 m=4 ad=5.8p as=8.7p pd=41.16u ps=61.74u ; half of XMP

* REPLICA AMPLIFIER
* The loads run at the current density of XMP, so the amplifier rests with amn near vbp and
* has under 1 mV of systematic offset. At the window bottom the tail leaves saturation and
* the pair works in weak inversion, which keeps the gain.
XMA1 amn replica atn vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; long, low tail node at the window top
XMA2 vbp vctrl atn vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; as XMA1
XMA3 amn amn vdd vdd sg13_lv_pmos w=2.5u l=2u ng=1 ad=0.725p as=0.725p pd=5.58u ps=5.58u ; current density of XMP
XMA4 vbp amn vdd vdd sg13_lv_pmos w=2.5u l=2u ng=1 ad=0.725p as=0.725p pd=5.58u ps=5.58u ; as XMA3
XMA5 atn ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 2 uA tail for the amplifier and follower
XCc vbp replica cap_cmim w=28u l=28u ; 1.2 pF, splits the vbp and replica poles

* DUMP FOLLOWER
* Shares the amplifier tail and mirror. The diode settles where its current equals twice that
* of XMA1, so the dump node follows the replica node.
XMB1 dump dump atn vss sg13_lv_nmos w=1u l=4u ng=1 m=2 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; twice XMA1
XMB2 dump amn vdd vdd sg13_lv_pmos w=2.5u l=2u ng=1 m=2 ad=0.725p as=0.725p pd=5.58u ps=5.58u ; twice XMA3
XCd dump vss cap_cmim w=36u l=36u ; 2 pF, holds the dump node through a pulse

* SWITCH DRIVERS
* Two inverters from one PFD output to each output switch gate, so a pulse passes an even
* number of stages on both sides and its width moves alike with the P to N strength ratio. Each
* dump switch takes the complement of its own output switch's gate one inverter later, so both
* sides make before break at the start of a pulse and break before make at its end.
XMDu1p gup1 up_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; light load on the PFD output
XMDu1n gup1 up_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; light load on the PFD output
XMDu2p gup gup1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; drives XMup
XMDu2n gup gup1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; drives XMup
XMDu3p gupd gup vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; drives XMupd
XMDu3n gupd gup vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; drives XMupd
XMDd1p gdn1 dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; as XMDu1p
XMDd1n gdn1 dn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; as XMDu1n
XMDd2p gdn gdn1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u ; drives XMdn
XMDd2n gdn gdn1 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.2175p as=0.2175p pd=2.08u ps=2.08u ; drives XMdn
XMDd3p gdnd gdn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; drives XMdnd
XMDd3n gdnd gdn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; drives XMdnd

* STEERING SWITCHES
* The switches are kept small for little channel charge. Near the window end where a switch
* is weakly driven it carries the current in saturation with a few hundred millivolts across
* it, and the replica copies that drop.
XMup vctrl gup pd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=2 ad=0.87p as=0.87p pd=6.58u ps=6.58u ; output, under 0.1 V at 200 uA at the window top
XMupd dump gupd pd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=2 ad=0.87p as=0.87p pd=6.58u ps=6.58u ; as XMup, same drop when idle
XMdn vctrl gdn nd vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; output, small for little channel charge
XMdnd dump gdnd nd vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; as XMdn

* PRESET
* NMOS only, because a PMOS junction on vctrl would add leakage at 125 C.
XMpre vctrl preset vmid vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; under 1 kohm at vmid

* BALANCE TRIM
* Positive codes add current into vctrl. Code c adds c units of Icp/6400, so a unit is
* 0.63 ps of Icp over a 4 ns reference cycle at every icp code and corner, because the reference
* is a copy of the up source. The sinks are cascoded onto the diode's drain voltage, because these
* long devices still change their current by 17 % between 0.3 V and 0.9 V of drain voltage.
XMTr tcas vbp vdd vdd sg13_lv_pmos w=12.8u l=2u ng=2 ad=1.856p as=3.712p pd=13.38u ps=26.76u ; Icp/25, the length of XMP, so a step stays under 1 ps where the charge slope is least
XMTf tsum vbp vdd vdd sg13_lv_pmos w=6.4u l=2u ng=1 ad=1.856p as=1.856p pd=13.38u ps=13.38u ; Icp/50 = 128 units, half of XMTr
XMTk tcas tcas tref vss sg13_lv_nmos w=64u l=0.5u ng=256 ad=9.28p as=9.352p pd=138.2u ps=139.3u ; cascode diode, density of the sink cascodes
XMTd tref tref vss vss sg13_lv_nmos w=128u l=12u ng=256 ad=18.56p as=18.7p pd=202.2u ps=203.8u ; 256 units at 5 uA, so that tref recovers quickly
XMTa tca tref vss vss sg13_lv_nmos w=0.5u l=12u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; always on, code 0 then sinks 128 units
XMCa tsum tcas tca vss sg13_lv_nmos w=0.25u l=0.5u ng=1 ad=0.0725p as=0.0725p pd=1.08u ps=1.08u ; cascode of XMTa
XMT0 tc0 tref vss vss sg13_lv_nmos w=0.5u l=12u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; unit, 6 um2 for matching at 20 nA
XMC0 tb0 tcas tc0 vss sg13_lv_nmos w=0.25u l=0.5u ng=1 ad=0.0725p as=0.0725p pd=1.08u ps=1.08u ; cascode, unit density, short for a fast tcas
XMT1 tc1 tref vss vss sg13_lv_nmos w=1u l=12u ng=2 ad=0.145p as=0.29p pd=1.58u ps=3.16u ; 2 unit fingers, so mismatch averages
XMC1 tb1 tcas tc1 vss sg13_lv_nmos w=0.5u l=0.5u ng=2 ad=0.0725p as=0.145p pd=1.08u ps=2.16u ; cascode of XMT1
XMT2 tc2 tref vss vss sg13_lv_nmos w=2u l=12u ng=4 ad=0.29p as=0.435p pd=3.16u ps=4.74u ; 4 unit fingers, so mismatch averages
XMC2 tb2 tcas tc2 vss sg13_lv_nmos w=1u l=0.5u ng=4 ad=0.145p as=0.2175p pd=2.16u ps=3.24u ; cascode of XMT2
XMT3 tc3 tref vss vss sg13_lv_nmos w=4u l=12u ng=8 ad=0.58p as=0.725p pd=6.32u ps=7.9u ; 8 unit fingers, so mismatch averages
XMC3 tb3 tcas tc3 vss sg13_lv_nmos w=2u l=0.5u ng=8 ad=0.29p as=0.3625p pd=4.32u ps=5.4u ; cascode of XMT3
XMT4 tc4 tref vss vss sg13_lv_nmos w=8u l=12u ng=16 ad=1.16p as=1.305p pd=12.64u ps=14.22u ; 16 unit fingers, so mismatch averages
XMC4 tb4 tcas tc4 vss sg13_lv_nmos w=4u l=0.5u ng=16 ad=0.58p as=0.6525p pd=8.64u ps=9.72u ; cascode of XMT4
XMT5 tc5 tref vss vss sg13_lv_nmos w=16u l=12u ng=32 ad=2.32p as=2.465p pd=25.28u ps=26.86u ; 32 unit fingers, so mismatch averages
XMC5 tb5 tcas tc5 vss sg13_lv_nmos w=8u l=0.5u ng=32 ad=1.16p as=1.232p pd=17.28u ps=18.36u ; cascode of XMT5
XMT6 tc6 tref vss vss sg13_lv_nmos w=32u l=12u ng=64 ad=4.64p as=4.785p pd=50.56u ps=52.14u ; 64 unit fingers, so mismatch averages
XMC6 tb6 tcas tc6 vss sg13_lv_nmos w=16u l=0.5u ng=64 ad=2.32p as=2.392p pd=34.56u ps=35.64u ; cascode of XMT6
XMT7 tc7 tref vss vss sg13_lv_nmos w=64u l=12u ng=128 ad=9.28p as=9.425p pd=101.1u ps=102.7u ; 128 unit fingers, so mismatch averages
XMC7 tb7 tcas tc7 vss sg13_lv_nmos w=32u l=0.5u ng=128 ad=4.64p as=4.712p pd=69.12u ps=70.2u ; cascode of XMT7

* TRIM PARK
* Weights that are off sink from a diode near the middle of the window, so that a code change
* swings the steering nodes little and puts little charge into vctrl.
XMTp tpark tpark vdd vdd sg13_lv_pmos w=2.5u l=2u ng=1 ad=0.725p as=0.725p pd=5.58u ps=5.58u ; about 0.6 V at 128 units, the middle of the window

* TRIM STEERING
* A weight sinks from the sum node while its gate tg is high: bits 0 to 6 when low, bit 7 when
* high, so the sum node sinks 128 - code units. cp_en low forces code 0. Otherwise the weight
* sinks from the park diode through NMOS switches, which pass that level with margin.
XMGs tgs cp_en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u ; shared foot of the nand gates, static
XMGq tq cp_en tpark vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; shared enable of the park switches, 5 uA
XMG0a tg0 bal0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; nand, static, small
XMG0b tg0 cp_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; nand, static, small
XMG0c tg0 bal0 tgs vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; nand, static, small
XMS0 tb0 tg0 tsum vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; to the sum node, small for little charge
XMH0 tb0 bal0 tq vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; to the park diode, as XMS0
XMG1a tg1 bal1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; nand, static, small
XMG1b tg1 cp_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; nand, static, small
XMG1c tg1 bal1 tgs vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; nand, static, small
XMS1 tb1 tg1 tsum vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; to the sum node, small for little charge
XMH1 tb1 bal1 tq vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; to the park diode, as XMS1
XMG2a tg2 bal2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; nand, static, small
XMG2b tg2 cp_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; nand, static, small
XMG2c tg2 bal2 tgs vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; nand, static, small
XMS2 tb2 tg2 tsum vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; to the sum node, small for little charge
XMH2 tb2 bal2 tq vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; to the park diode, as XMS2
XMG3a tg3 bal3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; nand, static, small
XMG3b tg3 cp_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; nand, static, small
XMG3c tg3 bal3 tgs vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; nand, static, small
XMS3 tb3 tg3 tsum vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; to the sum node, small for little charge
XMH3 tb3 bal3 tq vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; to the park diode, as XMS3
XMG4a tg4 bal4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; nand, static, small
XMG4b tg4 cp_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; nand, static, small
XMG4c tg4 bal4 tgs vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; nand, static, small
XMS4 tb4 tg4 tsum vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; to the sum node, small for little charge
XMH4 tb4 bal4 tq vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; to the park diode, as XMS4
XMG5a tg5 bal5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; nand, static, small
XMG5b tg5 cp_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; nand, static, small
XMG5c tg5 bal5 tgs vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; nand, static, small
XMS5 tb5 tg5 tsum vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; to the sum node, small for little charge
XMH5 tb5 bal5 tq vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; to the park diode, as XMS5
XMG6a tg6 bal6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; nand, static, small
XMG6b tg6 cp_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; nand, static, small
XMG6c tg6 bal6 tgs vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; nand, static, small
XMS6 tb6 tg6 tsum vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; to the sum node, small for little charge
XMH6 tb6 bal6 tq vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; to the park diode, as XMS6
XMG7a tg7 bal7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; nand, static, small
XMG7b tg7 cp_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; nand, static, small
XMG7c tg7 bal7 tgs vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; nand, static, small
XMG7d tg7_b tg7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; inverter, static, small
XMG7e tg7_b tg7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; inverter, static, small
XMS7 tb7 tg7_b tsum vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; one switch as in the other bits, twice as wide for 2.5 uA
XMH7 tb7 tg7 tpark vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; to the park diode otherwise

* TRIM OUTPUT
* A transmission gate, because an NMOS alone cannot pass the source current at the window top.
* With cp_en low the sum node is parked on the dump node, which follows vctrl, so no charge is
* shared with vctrl when the pump is enabled again.
XMTon vctrl cp_en tsum vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; small drain on vctrl for leakage
XMTop vctrl cp_en_b tsum vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; small drain on vctrl for leakage
XMThn dump cp_en_b tsum vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; parks the sum node
XMThp dump cp_en tsum vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; parks the sum node

.ends charge_pump
