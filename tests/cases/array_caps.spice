* a made-up sixteen-row array's wiring, for the array_caps bench's test
.subckt yansa_array16 BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS VNW VSUB
C1 BL VSS 10f
C2 BLB VSS 9.95f
C3 BL BLB 0.05f
Cb0 BL WL0 0.3f
Cc0 BLB WL0 0.3f
Cb1 BL WL1 0.3f
Cc1 BLB WL1 0.3f
Cb2 BL WL2 0.3f
Cc2 BLB WL2 0.3f
Cb3 BL WL3 0.3f
Cc3 BLB WL3 0.3f
Cb4 BL WL4 0.3f
Cc4 BLB WL4 0.3f
Cb5 BL WL5 0.3f
Cc5 BLB WL5 0.42f
Cb6 BL WL6 0.3f
Cc6 BLB WL6 0.3f
Cb7 BL WL7 0.3f
Cc7 BLB WL7 0.3f
Cb8 BL WL8 0.3f
Cc8 BLB WL8 0.3f
Cb9 BL WL9 0.3f
Cc9 BLB WL9 0.3f
Cb10 BL WL10 0.3f
Cc10 BLB WL10 0.3f
Cb11 BL WL11 0.3f
Cc11 BLB WL11 0.3f
Cb12 BL WL12 0.3f
Cc12 BLB WL12 0.3f
Cb13 BL WL13 0.3f
Cc13 BLB WL13 0.3f
Cb14 BL WL14 0.3f
Cc14 BLB WL14 0.3f
Cb15 BL WL15 0.3f
Cc15 BLB WL15 0.3f
.ends yansa_array16
