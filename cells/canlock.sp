.subckt canlock ref_in clk_out fbq clk lead early late vctrl
+ cp_en preset inj_en rst trim0 trim1 trim2 trim3 trim4 trim5 band0 band1 band2 icp0 icp1
+ bal0 bal1 bal2 bal3 bal4 bal5 bal6 bal7 vdd vss

* INJECTION PATH
Xshaper ref_in ref_out vdd vss reference_shaper
Xdelay ref_out trim0 trim1 trim2 trim3 trim4 trim5 delayed vdd vss injection_delay
Xgate delayed inj_en inj vdd vss pulse_gate

* OSCILLATOR
Xcore tank_p tank_n coil_ct vctrl band0 band1 band2 inj ib_vco vdd vss vco_core
Xcoil tank_p tank_n coil_ct vss coil

* DIVIDERS
Xdiv8 tank_p tank_n div4_p div4_n ib_div8 vdd vss cml_divider
Xdiv4 div4_p div4_n div2_p div2_n ib_div4 vdd vss cml_divider
Xout div4_p div4_n clk_out vdd vss cml_to_cmos
Xconv div2_p div2_n clk2g vdd vss cml_to_cmos
Xfb1 clk2g rst fb_a vdd vss tspc_divider
Xfb2 fb_a rst fb_b vdd vss tspc_divider
Xfb3 fb_b rst fb vdd vss tspc_divider
Xfbq1 fb rst fbq_a vdd vss tspc_divider
Xfbq2 fbq_a rst fbq vdd vss tspc_divider
Xlogic ref_out rst clk vdd vss tspc_divider

* PHASE DETECTION
Xpfd ref_out fb up up_b dn dn_b up_s dn_s vdd vss pfd
Xsign up_s dn_s lead vdd vss sign_flop
Xwindow up_s dn_s early late vdd vss lock_window

* PUMP, FILTER AND BIAS
Xpump up up_b dn dn_b cp_en preset icp0 icp1 bal0 bal1 bal2 bal3 bal4 bal5 bal6 bal7 vctrl vmid ib_cp
+ vdd vss charge_pump
Xfilter vctrl vss loop_filter
Xbias ib_vco ib_div8 ib_div4 ib_cp vmid vdd vss bias

* WIRE LOADS
* ref_out runs to the delay line, the PFD and the logic divider
XWref ref_out vss cparasitic c=8f
XWfb fb vss cparasitic c=4f
XWup up vss cparasitic c=3f
XWdn dn vss cparasitic c=3f
XWupb up_b vss cparasitic c=3f                         $ beside up to the pump
XWdnb dn_b vss cparasitic c=3f                         $ beside dn to the pump
* up_s and dn_s run side by side to the flop and both window arbiters, so they are equal
XWups up_s vss cparasitic c=4f
XWdns dn_s vss cparasitic c=4f
* lead, early and late run to the logic's synchronisers outside the analog core
XWlead lead vss cparasitic c=10f
XWearly early vss cparasitic c=10f
XWlate late vss cparasitic c=10f
XWvctrl vctrl vss cparasitic c=10f
XWdiv4p div4_p vss cparasitic c=6f
XWdiv4n div4_n vss cparasitic c=6f
XWclk2g clk2g vss cparasitic c=3f
.ends canlock
