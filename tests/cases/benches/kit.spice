* kit logic cells, ideal

.subckt sg13g2_buf_1 X A VDD VSS
bout X VSS v = v(VDD,VSS)*(0.5 + 0.5*tanh(50*(v(A,VSS) - v(VDD,VSS)/2)))
.ends

.subckt sg13g2_inv_1 Y A VDD VSS
bout Y VSS v = v(VDD,VSS)*(0.5 - 0.5*tanh(50*(v(A,VSS) - v(VDD,VSS)/2)))
.ends
