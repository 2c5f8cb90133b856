# Switch drivers too slow for the pulse at slow

The two-inverter switch drivers were first sized for strong gate edges: a 3/1.5 µm first
inverter, a 12/6 µm second inverter and 18 µm up switches. At slow (ss, 1.14 V, 125 °C) the
first inverter's output reached only 0.81 V during a 100 ps pulse, the up switch's gate fell no
lower than 0.57 V, and an up pulse alone put 0.21 fC into a held 0.4 V vctrl, 3 ps of Icp. An
inverter in this kit takes 88 ps at slow to drive four times its own width, so a 100 ps pulse
does not survive two stages at that fan-out.

The drivers are now tapered at a fan-out near two from the PFD output to the switch: 2/1 µm,
then 4/2 µm, into 6 µm up switches, and 1/0.5 µm, then 1.5/0.75 µm, into 2 µm down switches. An
up pulse alone then gives 2.36 fC at slow and 0.4 V (37 ps of Icp), and the net charge of equal
pulses is -0.17 to 0.71 fC at slow over 0.4 to 0.8 V (cp bench and development decks, schematic).
Wider down switches (4 µm) were also tried and dropped the down pulse at slow to 1.17 fC.
