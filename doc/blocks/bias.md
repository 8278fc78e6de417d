# Bias

The bias block takes the 10 uA that the bench sinks into ibias and makes the four bias voltages of the OTA. The input is ten 1 uA units of a self-cascoded NMOS mirror. Each unit is a 1 um / 2 um device under a 4 um / 0.25 um device with the same gate (ibias), which keeps the lower drain near 0.06 to 0.09 V and gives the outputs a cascode's resistance with a single bias line. Every unit has an NMOS switch in its source, so the units ratio with their switches included.

Four units feed the PMOS diode vbp, which is a quarter of the OTA tail. Three of them are switched off by bias_slow (their source switches take bias_slow_b), so vbp, and with it every OTA current, falls by a factor of 4 at the slow speed. The vcn and vrz branches take their current from PMOS mirrors of vbp and scale the same way. The vcp branch has its own fixed unit, because the PMOS cascode gate must stay near 0.1 V at both speeds.

| Output | Made by | Level at tt, fast |
|---|---|---|
| vbp | PMOS diode, 4 uA fast, 1 uA slow | 0.70 V |
| vcn | NMOS diode at the cascode's length and twelve times its density, 2 uA | not rerun |
| vrz | replica of the second-stage Vgs (one 1.25 um finger) with a 1.3 um / 1 um NMOS diode on top, at the nulling devices' length, 3 uA | not rerun |
| vcp | 1 uA into 122 kOhm of rppd | 0.13 V (design value) |

The block drew 21 uA at the fast speed and 14.5 uA at the slow speed, the 10 uA input included (schematic, tt, 1.2 V), before the vrz branch was raised to 3 uA for the OTA's margins. That branch now adds 1 uA at the fast speed. The voltages marked not rerun changed with the resizing and were not measured again.

## Ports

| Port | Function |
|---|---|
| vdd, vss | supply |
| ibias | 10 uA input into the diode-connected mirror, also the gate line for the CMFB start-up tail |
| bias_slow, bias_slow_b | slow-speed divider, from the phase driver |
| vbp, vcp, vcn, vrz | OTA tail, PMOS cascode, NMOS cascode and nulling-resistor gates |
