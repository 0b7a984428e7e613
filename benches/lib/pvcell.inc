* Bench photovoltaic cell: single-diode model held at a fixed temperature
.subckt pvcell p n iph=24u
Bcell n k i = {iph} - 6.03p*(exp(v(k,n)/0.0715) - 1)
Rseries k p 5
.ends pvcell
