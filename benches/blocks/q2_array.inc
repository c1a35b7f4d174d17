* Q2 array of 128 npn13G2 units on node b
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
xq2_64 b b 0 0 npn13G2 Nx=1
xq2_65 b b 0 0 npn13G2 Nx=1
xq2_66 b b 0 0 npn13G2 Nx=1
xq2_67 b b 0 0 npn13G2 Nx=1
xq2_68 b b 0 0 npn13G2 Nx=1
xq2_69 b b 0 0 npn13G2 Nx=1
xq2_70 b b 0 0 npn13G2 Nx=1
xq2_71 b b 0 0 npn13G2 Nx=1
xq2_72 b b 0 0 npn13G2 Nx=1
xq2_73 b b 0 0 npn13G2 Nx=1
xq2_74 b b 0 0 npn13G2 Nx=1
xq2_75 b b 0 0 npn13G2 Nx=1
xq2_76 b b 0 0 npn13G2 Nx=1
xq2_77 b b 0 0 npn13G2 Nx=1
xq2_78 b b 0 0 npn13G2 Nx=1
xq2_79 b b 0 0 npn13G2 Nx=1
xq2_80 b b 0 0 npn13G2 Nx=1
xq2_81 b b 0 0 npn13G2 Nx=1
xq2_82 b b 0 0 npn13G2 Nx=1
xq2_83 b b 0 0 npn13G2 Nx=1
xq2_84 b b 0 0 npn13G2 Nx=1
xq2_85 b b 0 0 npn13G2 Nx=1
xq2_86 b b 0 0 npn13G2 Nx=1
xq2_87 b b 0 0 npn13G2 Nx=1
xq2_88 b b 0 0 npn13G2 Nx=1
xq2_89 b b 0 0 npn13G2 Nx=1
xq2_90 b b 0 0 npn13G2 Nx=1
xq2_91 b b 0 0 npn13G2 Nx=1
xq2_92 b b 0 0 npn13G2 Nx=1
xq2_93 b b 0 0 npn13G2 Nx=1
xq2_94 b b 0 0 npn13G2 Nx=1
xq2_95 b b 0 0 npn13G2 Nx=1
xq2_96 b b 0 0 npn13G2 Nx=1
xq2_97 b b 0 0 npn13G2 Nx=1
xq2_98 b b 0 0 npn13G2 Nx=1
xq2_99 b b 0 0 npn13G2 Nx=1
xq2_100 b b 0 0 npn13G2 Nx=1
xq2_101 b b 0 0 npn13G2 Nx=1
xq2_102 b b 0 0 npn13G2 Nx=1
xq2_103 b b 0 0 npn13G2 Nx=1
xq2_104 b b 0 0 npn13G2 Nx=1
xq2_105 b b 0 0 npn13G2 Nx=1
xq2_106 b b 0 0 npn13G2 Nx=1
xq2_107 b b 0 0 npn13G2 Nx=1
xq2_108 b b 0 0 npn13G2 Nx=1
xq2_109 b b 0 0 npn13G2 Nx=1
xq2_110 b b 0 0 npn13G2 Nx=1
xq2_111 b b 0 0 npn13G2 Nx=1
xq2_112 b b 0 0 npn13G2 Nx=1
xq2_113 b b 0 0 npn13G2 Nx=1
xq2_114 b b 0 0 npn13G2 Nx=1
xq2_115 b b 0 0 npn13G2 Nx=1
xq2_116 b b 0 0 npn13G2 Nx=1
xq2_117 b b 0 0 npn13G2 Nx=1
xq2_118 b b 0 0 npn13G2 Nx=1
xq2_119 b b 0 0 npn13G2 Nx=1
xq2_120 b b 0 0 npn13G2 Nx=1
xq2_121 b b 0 0 npn13G2 Nx=1
xq2_122 b b 0 0 npn13G2 Nx=1
xq2_123 b b 0 0 npn13G2 Nx=1
xq2_124 b b 0 0 npn13G2 Nx=1
xq2_125 b b 0 0 npn13G2 Nx=1
xq2_126 b b 0 0 npn13G2 Nx=1
xq2_127 b b 0 0 npn13G2 Nx=1
