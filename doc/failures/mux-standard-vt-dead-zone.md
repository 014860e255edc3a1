# Standard-Vt mux switches open near mid-supply

The first pga_mux used nfet_01v8 and pfet_01v8 transmission gates. At slow_cold (ss, 1.62 V, -40 C) a signal near vcm (0.8 V) leaves both devices below threshold, because the nMOS sees its source at 0.8 V with body effect and the pMOS sees 0.8 V of Vsg against a threshold raised by its well at vdd. A W=8/L=0.15 nMOS with a W=16/L=0.15 pMOS measured 10.6 kOhm at 0.8 V and 18 kOhm at 1.0 V, which would put a pole near 50 MHz at every enabled section output.

The mux now uses nfet_01v8_lvt (W=12, L=0.15) with pfet_01v8_lvt (W=24, L=0.35). The on-resistance stays below 1 kOhm from 0.3 to 1.3 V at slow_cold, which covers vcm at every corner and the input common-mode range that the bypass path carries.
