* cells_beh: shared pieces of the behavioural views (the IP's fast view). sel() is a smooth logic
* threshold at vdd/2; cell_beh is a one-shot starved cell: its state x integrates the starve current
* while A is high and reset clears it, Y rises as x passes 1. In reset the input path is off and Y is
* held low (architecture section 2: a fixed-width ring reset, no starve current in reset). The starve current is the transistor
* starve nfet's (nfet_01v8 W=4 L=2 at tt): I = (14.6 mA/V * (VBN - 0.535 V))^2, fitted to a DC sweep
* of that diode from 10 to 70 uA (within 1.5 %). q0 = 80 fC gives td = 2.0 ns at 40 uA.
.func sel(x) = 1/(1+exp(-(x-vdd/2)*40))
.func istarve(vbn) = (14.6m*max(vbn-0.535,0))**2
.subckt cell_beh A Y RST VBN VDD VSS q0=80f
Cx x VSS 1p
Bi VSS x I = 1p/{q0} * istarve(v(VBN)) * sel(v(A)) * (1 - sel(v(RST)))   ; dx/dt = I/q0 while A is high, off in reset
Br x VSS I = sel(v(RST)) * v(x) * 50m                 ; reset: 20 ps into 1 pF, clear within a 0.3 ns pulse
By y0 VSS V = v(VDD) * (1 - sel(v(RST))) * 1/(1+exp(-(v(x)-1)*60))
Ry y0 Y 100
Cy Y VSS 7.5f                                         ; the tap wire
.ends cell_beh
