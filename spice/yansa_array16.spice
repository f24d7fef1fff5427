* yansa_array16: sixteen bit cells on one bitline pair, row 0 at the far end
.subckt yansa_array16 BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS VNW VSUB
xc0 BL BLB WL0 VDD VSS VNW VSUB yansa_bitcell
xc1 BL BLB WL1 VDD VSS VNW VSUB yansa_bitcell
xc2 BL BLB WL2 VDD VSS VNW VSUB yansa_bitcell
xc3 BL BLB WL3 VDD VSS VNW VSUB yansa_bitcell
xc4 BL BLB WL4 VDD VSS VNW VSUB yansa_bitcell
xc5 BL BLB WL5 VDD VSS VNW VSUB yansa_bitcell
xc6 BL BLB WL6 VDD VSS VNW VSUB yansa_bitcell
xc7 BL BLB WL7 VDD VSS VNW VSUB yansa_bitcell
xc8 BL BLB WL8 VDD VSS VNW VSUB yansa_bitcell
xc9 BL BLB WL9 VDD VSS VNW VSUB yansa_bitcell
xc10 BL BLB WL10 VDD VSS VNW VSUB yansa_bitcell
xc11 BL BLB WL11 VDD VSS VNW VSUB yansa_bitcell
xc12 BL BLB WL12 VDD VSS VNW VSUB yansa_bitcell
xc13 BL BLB WL13 VDD VSS VNW VSUB yansa_bitcell
xc14 BL BLB WL14 VDD VSS VNW VSUB yansa_bitcell
xc15 BL BLB WL15 VDD VSS VNW VSUB yansa_bitcell
.ends yansa_array16
