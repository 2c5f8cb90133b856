# Replica amplifier and dump node offset

The single replica amplifier first had no tail, so its current grew with vctrl and its PMOS loads left saturation at the window top. The replica node then sat 116 mV above vctrl at 0.9 V and the mismatch reached 6.5 % at typical on the cp bench. A tail from the reference fixed the range, and the loads were set to the current density of the up source, so the amplifier rests with amn near vbp. The replica node is now within 1 mV of vctrl at every corner over the window.

The replica code switches were first half the width of the main ones. The narrow device dropped 0.3 mV more, which made the idle down current 0.25 % larger than the up current. That difference flowed into the dump node, pulled it 14 mV below vctrl, and the dump switch drops then made the error larger still, because the down sources sat at the edge of saturation. The code switches now have the same finger width in the main and replica branches, and the down sources are 12 um by 2 um (0.17 V saturation voltage).
