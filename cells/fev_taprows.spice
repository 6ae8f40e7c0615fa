* fev_taprows.spice  Five tapped rows of fev_inv_2, the tap-pitch structure

* Rows 0 to 4 alternate R0 and MX. Each row is fev_tap_1, twelve fev_inv_2,
* fev_tap_1, twelve fev_inv_2 and fev_tap_1. Every inverter's A and Y are
* left open, as in the layout.

.subckt fev_taprows VGND VPWR
* Row 0
XT0_0 VGND VPWR fev_tap_1
XI0_0 r0_a0 r0_y0 VGND VPWR fev_inv_2
XI0_1 r0_a1 r0_y1 VGND VPWR fev_inv_2
XI0_2 r0_a2 r0_y2 VGND VPWR fev_inv_2
XI0_3 r0_a3 r0_y3 VGND VPWR fev_inv_2
XI0_4 r0_a4 r0_y4 VGND VPWR fev_inv_2
XI0_5 r0_a5 r0_y5 VGND VPWR fev_inv_2
XI0_6 r0_a6 r0_y6 VGND VPWR fev_inv_2
XI0_7 r0_a7 r0_y7 VGND VPWR fev_inv_2
XI0_8 r0_a8 r0_y8 VGND VPWR fev_inv_2
XI0_9 r0_a9 r0_y9 VGND VPWR fev_inv_2
XI0_10 r0_a10 r0_y10 VGND VPWR fev_inv_2
XI0_11 r0_a11 r0_y11 VGND VPWR fev_inv_2
XT0_1 VGND VPWR fev_tap_1
XI0_12 r0_a12 r0_y12 VGND VPWR fev_inv_2
XI0_13 r0_a13 r0_y13 VGND VPWR fev_inv_2
XI0_14 r0_a14 r0_y14 VGND VPWR fev_inv_2
XI0_15 r0_a15 r0_y15 VGND VPWR fev_inv_2
XI0_16 r0_a16 r0_y16 VGND VPWR fev_inv_2
XI0_17 r0_a17 r0_y17 VGND VPWR fev_inv_2
XI0_18 r0_a18 r0_y18 VGND VPWR fev_inv_2
XI0_19 r0_a19 r0_y19 VGND VPWR fev_inv_2
XI0_20 r0_a20 r0_y20 VGND VPWR fev_inv_2
XI0_21 r0_a21 r0_y21 VGND VPWR fev_inv_2
XI0_22 r0_a22 r0_y22 VGND VPWR fev_inv_2
XI0_23 r0_a23 r0_y23 VGND VPWR fev_inv_2
XT0_2 VGND VPWR fev_tap_1
* Row 1
XT1_0 VGND VPWR fev_tap_1
XI1_0 r1_a0 r1_y0 VGND VPWR fev_inv_2
XI1_1 r1_a1 r1_y1 VGND VPWR fev_inv_2
XI1_2 r1_a2 r1_y2 VGND VPWR fev_inv_2
XI1_3 r1_a3 r1_y3 VGND VPWR fev_inv_2
XI1_4 r1_a4 r1_y4 VGND VPWR fev_inv_2
XI1_5 r1_a5 r1_y5 VGND VPWR fev_inv_2
XI1_6 r1_a6 r1_y6 VGND VPWR fev_inv_2
XI1_7 r1_a7 r1_y7 VGND VPWR fev_inv_2
XI1_8 r1_a8 r1_y8 VGND VPWR fev_inv_2
XI1_9 r1_a9 r1_y9 VGND VPWR fev_inv_2
XI1_10 r1_a10 r1_y10 VGND VPWR fev_inv_2
XI1_11 r1_a11 r1_y11 VGND VPWR fev_inv_2
XT1_1 VGND VPWR fev_tap_1
XI1_12 r1_a12 r1_y12 VGND VPWR fev_inv_2
XI1_13 r1_a13 r1_y13 VGND VPWR fev_inv_2
XI1_14 r1_a14 r1_y14 VGND VPWR fev_inv_2
XI1_15 r1_a15 r1_y15 VGND VPWR fev_inv_2
XI1_16 r1_a16 r1_y16 VGND VPWR fev_inv_2
XI1_17 r1_a17 r1_y17 VGND VPWR fev_inv_2
XI1_18 r1_a18 r1_y18 VGND VPWR fev_inv_2
XI1_19 r1_a19 r1_y19 VGND VPWR fev_inv_2
XI1_20 r1_a20 r1_y20 VGND VPWR fev_inv_2
XI1_21 r1_a21 r1_y21 VGND VPWR fev_inv_2
XI1_22 r1_a22 r1_y22 VGND VPWR fev_inv_2
XI1_23 r1_a23 r1_y23 VGND VPWR fev_inv_2
XT1_2 VGND VPWR fev_tap_1
* Row 2
XT2_0 VGND VPWR fev_tap_1
XI2_0 r2_a0 r2_y0 VGND VPWR fev_inv_2
XI2_1 r2_a1 r2_y1 VGND VPWR fev_inv_2
XI2_2 r2_a2 r2_y2 VGND VPWR fev_inv_2
XI2_3 r2_a3 r2_y3 VGND VPWR fev_inv_2
XI2_4 r2_a4 r2_y4 VGND VPWR fev_inv_2
XI2_5 r2_a5 r2_y5 VGND VPWR fev_inv_2
XI2_6 r2_a6 r2_y6 VGND VPWR fev_inv_2
XI2_7 r2_a7 r2_y7 VGND VPWR fev_inv_2
XI2_8 r2_a8 r2_y8 VGND VPWR fev_inv_2
XI2_9 r2_a9 r2_y9 VGND VPWR fev_inv_2
XI2_10 r2_a10 r2_y10 VGND VPWR fev_inv_2
XI2_11 r2_a11 r2_y11 VGND VPWR fev_inv_2
XT2_1 VGND VPWR fev_tap_1
XI2_12 r2_a12 r2_y12 VGND VPWR fev_inv_2
XI2_13 r2_a13 r2_y13 VGND VPWR fev_inv_2
XI2_14 r2_a14 r2_y14 VGND VPWR fev_inv_2
XI2_15 r2_a15 r2_y15 VGND VPWR fev_inv_2
XI2_16 r2_a16 r2_y16 VGND VPWR fev_inv_2
XI2_17 r2_a17 r2_y17 VGND VPWR fev_inv_2
XI2_18 r2_a18 r2_y18 VGND VPWR fev_inv_2
XI2_19 r2_a19 r2_y19 VGND VPWR fev_inv_2
XI2_20 r2_a20 r2_y20 VGND VPWR fev_inv_2
XI2_21 r2_a21 r2_y21 VGND VPWR fev_inv_2
XI2_22 r2_a22 r2_y22 VGND VPWR fev_inv_2
XI2_23 r2_a23 r2_y23 VGND VPWR fev_inv_2
XT2_2 VGND VPWR fev_tap_1
* Row 3
XT3_0 VGND VPWR fev_tap_1
XI3_0 r3_a0 r3_y0 VGND VPWR fev_inv_2
XI3_1 r3_a1 r3_y1 VGND VPWR fev_inv_2
XI3_2 r3_a2 r3_y2 VGND VPWR fev_inv_2
XI3_3 r3_a3 r3_y3 VGND VPWR fev_inv_2
XI3_4 r3_a4 r3_y4 VGND VPWR fev_inv_2
XI3_5 r3_a5 r3_y5 VGND VPWR fev_inv_2
XI3_6 r3_a6 r3_y6 VGND VPWR fev_inv_2
XI3_7 r3_a7 r3_y7 VGND VPWR fev_inv_2
XI3_8 r3_a8 r3_y8 VGND VPWR fev_inv_2
XI3_9 r3_a9 r3_y9 VGND VPWR fev_inv_2
XI3_10 r3_a10 r3_y10 VGND VPWR fev_inv_2
XI3_11 r3_a11 r3_y11 VGND VPWR fev_inv_2
XT3_1 VGND VPWR fev_tap_1
XI3_12 r3_a12 r3_y12 VGND VPWR fev_inv_2
XI3_13 r3_a13 r3_y13 VGND VPWR fev_inv_2
XI3_14 r3_a14 r3_y14 VGND VPWR fev_inv_2
XI3_15 r3_a15 r3_y15 VGND VPWR fev_inv_2
XI3_16 r3_a16 r3_y16 VGND VPWR fev_inv_2
XI3_17 r3_a17 r3_y17 VGND VPWR fev_inv_2
XI3_18 r3_a18 r3_y18 VGND VPWR fev_inv_2
XI3_19 r3_a19 r3_y19 VGND VPWR fev_inv_2
XI3_20 r3_a20 r3_y20 VGND VPWR fev_inv_2
XI3_21 r3_a21 r3_y21 VGND VPWR fev_inv_2
XI3_22 r3_a22 r3_y22 VGND VPWR fev_inv_2
XI3_23 r3_a23 r3_y23 VGND VPWR fev_inv_2
XT3_2 VGND VPWR fev_tap_1
* Row 4
XT4_0 VGND VPWR fev_tap_1
XI4_0 r4_a0 r4_y0 VGND VPWR fev_inv_2
XI4_1 r4_a1 r4_y1 VGND VPWR fev_inv_2
XI4_2 r4_a2 r4_y2 VGND VPWR fev_inv_2
XI4_3 r4_a3 r4_y3 VGND VPWR fev_inv_2
XI4_4 r4_a4 r4_y4 VGND VPWR fev_inv_2
XI4_5 r4_a5 r4_y5 VGND VPWR fev_inv_2
XI4_6 r4_a6 r4_y6 VGND VPWR fev_inv_2
XI4_7 r4_a7 r4_y7 VGND VPWR fev_inv_2
XI4_8 r4_a8 r4_y8 VGND VPWR fev_inv_2
XI4_9 r4_a9 r4_y9 VGND VPWR fev_inv_2
XI4_10 r4_a10 r4_y10 VGND VPWR fev_inv_2
XI4_11 r4_a11 r4_y11 VGND VPWR fev_inv_2
XT4_1 VGND VPWR fev_tap_1
XI4_12 r4_a12 r4_y12 VGND VPWR fev_inv_2
XI4_13 r4_a13 r4_y13 VGND VPWR fev_inv_2
XI4_14 r4_a14 r4_y14 VGND VPWR fev_inv_2
XI4_15 r4_a15 r4_y15 VGND VPWR fev_inv_2
XI4_16 r4_a16 r4_y16 VGND VPWR fev_inv_2
XI4_17 r4_a17 r4_y17 VGND VPWR fev_inv_2
XI4_18 r4_a18 r4_y18 VGND VPWR fev_inv_2
XI4_19 r4_a19 r4_y19 VGND VPWR fev_inv_2
XI4_20 r4_a20 r4_y20 VGND VPWR fev_inv_2
XI4_21 r4_a21 r4_y21 VGND VPWR fev_inv_2
XI4_22 r4_a22 r4_y22 VGND VPWR fev_inv_2
XI4_23 r4_a23 r4_y23 VGND VPWR fev_inv_2
XT4_2 VGND VPWR fev_tap_1
.ends
