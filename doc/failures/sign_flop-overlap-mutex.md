# Small samplers that decide within the reset overlap

A sampler of 16 to 18 devices was tried for both sign_flop and lock_window: a NAND mutex driven directly by up and dn, followed by a latch. The mutex has only the overlap of up and dn to resolve, because its outputs return high as soon as the phase detector resets. At slow, with the pump's gate loads on up and dn, a 20 ps lead pulled the winning grant only to 0.23 V, and a 10 ps lead left both grants near 0.5 V when the inputs fell. A latch set through PMOS devices against weak NMOS keepers did not flip within the grant either, and stayed at its old value at typical and at slow.

The request nodes are still needed, so the sampler keeps them but without keepers. Each request is a dynamic node that one NMOS discharges on the rising edge and a PMOS precharges while the inputs are idle. It only has to hold for the few hundred picoseconds before the delayed clear. A NOR mutex on the requests and an NMOS-set latch follow. This sampler has 26 devices. In a short schematic run it followed errors of 10 and 20 ps at typical, slow and fast, but its offset could not be told apart from the 2.5 to 4 ps skew between up and dn.

## Open

Taking the window offset from a weak PMOS on one side of the lock window's NOR mutex did not give a usable threshold. With 0.3/0.3 um the threshold stayed within a few picoseconds of the sign flop's, and with 0.15/0.6 um late did not fire for a 20 ps lag. On the full staircase at slow, late was left between the logic levels at the end of a cycle with this sampler as well, and the cause has not been found. These samplers are not yet in cells/sign_flop.sp and cells/lock_window.sp.
