Gate current of the filtered mirror across the filter resistor
==============================================================

Every node behind the fixed chain's filter resistor must draw under 50 pA at
ff and 125 C, because the current flows through the resistor and moves the
fixed lines. With a 350-fin, 320 nm nmos_lvt as the filtered mirror and
1 MOhm, the filter node drew 75 pA at ff and 125 C and 86 pA at ss, and
fix_p moved 104 uV and 183 uV between settle high and low against 50 uV.
Mirrors with fewer fins at higher density were worse, because channel
tunnelling grows steeply with gate voltage (52 fins at 0.52 V drew 91 pA).

The gate current scales with gate area at a given gate voltage, so the fix
keeps the gate voltage low and the area small: N7 and N10 are nmos_slvt at
320 nm (0.30 V at tt), N10 has 116 fins, the resistor is 500 kOhm and the
bypass switches are 8 fins, whose drain leakage also lands on the node.
The filter node then draws about 43 pA at ff and 125 C, and the lines move
under 30 uV there and under 40 uV at ss (operating points).

Seen in scratch operating points of bias and vco with settle high and low at
tt, ss and ff at 125 C.
