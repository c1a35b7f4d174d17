* Q2 array of 64 npn13G2 units on node b
* Written by benches/blocks/q2_array.py
xq2_0 b b 0 0 npn13G2 Nx=1
xq2_1 b b 0 0 npn13G2 Nx=1
xq2_2 b b 0 0 npn13G2 Nx=1
xq2_3 b b 0 0 npn13G2 Nx=1
xq2_4 b b 0 0 npn13G2 Nx=1
xq2_5 b b 0 0 npn13G2 Nx=1
xq2_6 b b 0 0 npn13G2 Nx=1
xq2_7 b b 0 0 npn13G2 Nx=1
xq2_8 b b 0 0 npn13G2 Nx=1
xq2_9 b b 0 0 npn13G2 Nx=1
xq2_10 b b 0 0 npn13G2 Nx=1
xq2_11 b b 0 0 npn13G2 Nx=1
xq2_12 b b 0 0 npn13G2 Nx=1
xq2_13 b b 0 0 npn13G2 Nx=1
xq2_14 b b 0 0 npn13G2 Nx=1
xq2_15 b b 0 0 npn13G2 Nx=1
xq2_16 b b 0 0 npn13G2 Nx=1
xq2_17 b b 0 0 npn13G2 Nx=1
xq2_18 b b 0 0 npn13G2 Nx=1
xq2_19 b b 0 0 npn13G2 Nx=1
xq2_20 b b 0 0 npn13G2 Nx=1
xq2_21 b b 0 0 npn13G2 Nx=1
xq2_22 b b 0 0 npn13G2 Nx=1
xq2_23 b b 0 0 npn13G2 Nx=1
xq2_24 b b 0 0 npn13G2 Nx=1
xq2_25 b b 0 0 npn13G2 Nx=1
xq2_26 b b 0 0 npn13G2 Nx=1
xq2_27 b b 0 0 npn13G2 Nx=1
xq2_28 b b 0 0 npn13G2 Nx=1
xq2_29 b b 0 0 npn13G2 Nx=1
xq2_30 b b 0 0 npn13G2 Nx=1
xq2_31 b b 0 0 npn13G2 Nx=1
xq2_32 b b 0 0 npn13G2 Nx=1
xq2_33 b b 0 0 npn13G2 Nx=1
xq2_34 b b 0 0 npn13G2 Nx=1
xq2_35 b b 0 0 npn13G2 Nx=1
xq2_36 b b 0 0 npn13G2 Nx=1
xq2_37 b b 0 0 npn13G2 Nx=1
xq2_38 b b 0 0 npn13G2 Nx=1
xq2_39 b b 0 0 npn13G2 Nx=1
xq2_40 b b 0 0 npn13G2 Nx=1
xq2_41 b b 0 0 npn13G2 Nx=1
xq2_42 b b 0 0 npn13G2 Nx=1
xq2_43 b b 0 0 npn13G2 Nx=1
xq2_44 b b 0 0 npn13G2 Nx=1
xq2_45 b b 0 0 npn13G2 Nx=1
xq2_46 b b 0 0 npn13G2 Nx=1
xq2_47 b b 0 0 npn13G2 Nx=1
xq2_48 b b 0 0 npn13G2 Nx=1
xq2_49 b b 0 0 npn13G2 Nx=1
xq2_50 b b 0 0 npn13G2 Nx=1
xq2_51 b b 0 0 npn13G2 Nx=1
xq2_52 b b 0 0 npn13G2 Nx=1
xq2_53 b b 0 0 npn13G2 Nx=1
xq2_54 b b 0 0 npn13G2 Nx=1
xq2_55 b b 0 0 npn13G2 Nx=1
xq2_56 b b 0 0 npn13G2 Nx=1
xq2_57 b b 0 0 npn13G2 Nx=1
xq2_58 b b 0 0 npn13G2 Nx=1
xq2_59 b b 0 0 npn13G2 Nx=1
xq2_60 b b 0 0 npn13G2 Nx=1
xq2_61 b b 0 0 npn13G2 Nx=1
xq2_62 b b 0 0 npn13G2 Nx=1
xq2_63 b b 0 0 npn13G2 Nx=1
