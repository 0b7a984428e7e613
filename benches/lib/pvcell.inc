* Bench photovoltaic cell: single-diode model held at a fixed temperature
* I = I_PH - 6.03 pA (exp(V/71.5 mV) - 1), with the diode's own temperature fixed at 27 C. A
* diode element limits Newton steps at its junction, where the same law as a B-source stopped a
* wake run at fast_hot with "Timestep too small" at the cell node.
.subckt pvcell p n iph=24u
Iph n k {iph}
Dcell k n pvdiode temp=27
Rseries k p 5
.model pvdiode d is=6.03p n=2.76445
.ends pvcell
