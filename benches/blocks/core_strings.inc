* gcr_core resistor strings, each from node NAME_top to ground
* Written by benches/blocks/core_strings.py
xr1a_0 r1a_top r1a_1 0 rppd w=2e-6 l=13e-6 b=0
xr1a_1 r1a_1 r1a_2 0 rppd w=2e-6 l=13e-6 b=0
xr1a_2 r1a_2 r1a_3 0 rppd w=2e-6 l=13e-6 b=0
xr1a_3 r1a_3 r1a_4 0 rppd w=2e-6 l=13e-6 b=0
xr1a_4 r1a_4 r1a_5 0 rppd w=2e-6 l=13e-6 b=0
xr1a_5 r1a_5 r1a_6 0 rppd w=2e-6 l=13e-6 b=0
xr1a_6 r1a_6 r1a_7 0 rppd w=2e-6 l=13e-6 b=0
xr1a_7 r1a_7 r1a_8 0 rppd w=2e-6 l=13e-6 b=0
xr1a_8 r1a_8 r1a_9 0 rppd w=2e-6 l=13e-6 b=0
xr1a_9 r1a_9 r1a_10 0 rppd w=2e-6 l=13e-6 b=0
xr1a_10 r1a_10 r1a_11 0 rppd w=2e-6 l=13e-6 b=0
xr1a_11 r1a_11 r1a_12 0 rppd w=2e-6 l=13e-6 b=0
xr1a_12 r1a_12 r1a_13 0 rppd w=2e-6 l=13e-6 b=0
xr1a_13 r1a_13 r1a_14 0 rppd w=2e-6 l=13e-6 b=0
xr1a_14 r1a_14 r1a_15 0 rppd w=2e-6 l=13e-6 b=0
xr1a_15 r1a_15 r1a_16 0 rppd w=2e-6 l=13e-6 b=0
xr1a_16 r1a_16 r1a_17 0 rppd w=2e-6 l=13e-6 b=0
xr1a_17 r1a_17 r1a_18 0 rppd w=2e-6 l=13e-6 b=0
xr1a_18 r1a_18 r1a_19 0 rppd w=2e-6 l=13e-6 b=0
xr1a_19 r1a_19 r1a_20 0 rppd w=2e-6 l=13e-6 b=0
xr1a_20 r1a_20 r1a_21 0 rppd w=2e-6 l=13e-6 b=0
xr1a_21 r1a_21 r1a_22 0 rppd w=2e-6 l=13e-6 b=0
xr1a_22 r1a_22 r1a_23 0 rppd w=2e-6 l=13e-6 b=0
xr1a_23 r1a_23 r1a_24 0 rppd w=2e-6 l=13e-6 b=0
xr1a_24 r1a_24 r1a_25 0 rppd w=2e-6 l=13e-6 b=0
xr1a_25 r1a_25 r1a_26 0 rppd w=2e-6 l=13e-6 b=0
xr1a_26 r1a_26 r1a_27 0 rppd w=2e-6 l=13e-6 b=0
xr1a_27 r1a_27 r1a_28 0 rppd w=2e-6 l=13e-6 b=0
xr1a_28 r1a_28 r1a_29 0 rppd w=2e-6 l=13e-6 b=0
xr1a_29 r1a_29 r1a_30 0 rppd w=2e-6 l=13e-6 b=0
xr1a_30 r1a_30 r1a_31 0 rppd w=2e-6 l=13e-6 b=0
xr1a_31 r1a_31 r1a_32 0 rppd w=2e-6 l=13e-6 b=0
xr1a_32 r1a_32 r1a_33 0 rppd w=2e-6 l=13e-6 b=0
xr1a_33 r1a_33 r1a_34 0 rppd w=2e-6 l=13e-6 b=0
xr1a_34 r1a_34 r1a_35 0 rppd w=2e-6 l=13e-6 b=0
xr1a_35 r1a_35 r1a_36 0 rppd w=2e-6 l=13e-6 b=0
xr1a_36 r1a_36 r1a_37 0 rppd w=2e-6 l=13e-6 b=0
xr1a_37 r1a_37 r1a_38 0 rppd w=2e-6 l=13e-6 b=0
xr1a_38 r1a_38 r1a_39 0 rppd w=2e-6 l=13e-6 b=0
xr1a_39 r1a_39 r1a_40 0 rppd w=2e-6 l=13e-6 b=0
xr1a_40 r1a_40 r1a_41 0 rppd w=2e-6 l=13e-6 b=0
xr1a_41 r1a_41 r1a_42 0 rppd w=2e-6 l=13e-6 b=0
xr1a_42 r1a_42 r1a_43 0 rppd w=2e-6 l=13e-6 b=0
xr1a_43 r1a_43 r1a_44 0 rppd w=2e-6 l=13e-6 b=0
xr1a_44 r1a_44 r1a_45 0 rppd w=2e-6 l=13e-6 b=0
xr1a_45 r1a_45 r1a_46 0 rppd w=2e-6 l=13e-6 b=0
xr1a_46 r1a_46 r1a_47 0 rppd w=2e-6 l=13e-6 b=0
xr1a_47 r1a_47 r1a_48 0 rppd w=2e-6 l=13e-6 b=0
xr1a_48 r1a_48 r1a_49 0 rppd w=2e-6 l=13e-6 b=0
xr1a_49 r1a_49 r1a_50 0 rppd w=2e-6 l=13e-6 b=0
xr1a_50 r1a_50 r1a_51 0 rppd w=2e-6 l=13e-6 b=0
xr1a_51 r1a_51 r1a_52 0 rppd w=2e-6 l=13e-6 b=0
xr1a_52 r1a_52 r1a_53 0 rppd w=2e-6 l=13e-6 b=0
xr1a_53 r1a_53 r1a_54 0 rppd w=2e-6 l=13e-6 b=0
xr1a_54 r1a_54 r1a_55 0 rppd w=2e-6 l=13e-6 b=0
xr1a_55 r1a_55 r1a_56 0 rppd w=2e-6 l=13e-6 b=0
xr1a_56 r1a_56 r1a_57 0 rppd w=2e-6 l=13e-6 b=0
xr1a_57 r1a_57 r1a_58 0 rppd w=2e-6 l=13e-6 b=0
xr1a_58 r1a_58 r1a_59 0 rppd w=2e-6 l=13e-6 b=0
xr1a_59 r1a_59 r1a_60 0 rppd w=2e-6 l=13e-6 b=0
xr1a_60 r1a_60 r1a_61 0 rppd w=2e-6 l=13e-6 b=0
xr1a_61 r1a_61 r1a_62 0 rppd w=2e-6 l=13e-6 b=0
xr1a_62 r1a_62 r1a_63 0 rppd w=2e-6 l=13e-6 b=0
xr1a_63 r1a_63 r1a_64 0 rppd w=2e-6 l=13e-6 b=0
xr1a_64 r1a_64 r1a_65 0 rppd w=2e-6 l=13e-6 b=0
xr1a_65 r1a_65 r1a_66 0 rppd w=2e-6 l=13e-6 b=0
xr1a_66 r1a_66 r1a_67 0 rppd w=2e-6 l=13e-6 b=0
xr1a_67 r1a_67 r1a_68 0 rppd w=2e-6 l=13e-6 b=0
xr1a_68 r1a_68 r1a_69 0 rppd w=2e-6 l=13e-6 b=0
xr1a_69 r1a_69 r1a_70 0 rppd w=2e-6 l=13e-6 b=0
xr1a_70 r1a_70 r1a_71 0 rppd w=2e-6 l=13e-6 b=0
xr1a_71 r1a_71 r1a_72 0 rppd w=2e-6 l=13e-6 b=0
xr1a_72 r1a_72 r1a_73 0 rppd w=2e-6 l=13e-6 b=0
xr1a_73 r1a_73 r1a_74 0 rppd w=2e-6 l=13e-6 b=0
xr1a_74 r1a_74 r1a_75 0 rppd w=2e-6 l=13e-6 b=0
xr1a_75 r1a_75 r1a_76 0 rppd w=2e-6 l=13e-6 b=0
xr1a_76 r1a_76 r1a_77 0 rppd w=2e-6 l=13e-6 b=0
xr1a_77 r1a_77 r1a_78 0 rppd w=2e-6 l=13e-6 b=0
xr1a_78 r1a_78 r1a_79 0 rppd w=2e-6 l=13e-6 b=0
xr1a_79 r1a_79 r1a_80 0 rppd w=2e-6 l=13e-6 b=0
xr1a_80 r1a_80 r1a_81 0 rppd w=2e-6 l=13e-6 b=0
xr1a_81 r1a_81 r1a_82 0 rppd w=2e-6 l=13e-6 b=0
xr1a_82 r1a_82 r1a_83 0 rppd w=2e-6 l=13e-6 b=0
xr1a_83 r1a_83 r1a_84 0 rppd w=2e-6 l=13e-6 b=0
xr1a_84 r1a_84 r1a_85 0 rppd w=2e-6 l=13e-6 b=0
xr1a_85 r1a_85 r1a_86 0 rppd w=2e-6 l=13e-6 b=0
xr1a_86 r1a_86 r1a_87 0 rppd w=2e-6 l=13e-6 b=0
xr1a_87 r1a_87 r1a_88 0 rppd w=2e-6 l=13e-6 b=0
xr1a_88 r1a_88 r1a_89 0 rppd w=2e-6 l=13e-6 b=0
xr1a_89 r1a_89 r1a_90 0 rppd w=2e-6 l=13e-6 b=0
xr1a_90 r1a_90 r1a_91 0 rppd w=2e-6 l=13e-6 b=0
xr1a_91 r1a_91 r1a_92 0 rppd w=2e-6 l=13e-6 b=0
xr1a_92 r1a_92 r1a_93 0 rppd w=2e-6 l=13e-6 b=0
xr1a_93 r1a_93 r1a_94 0 rppd w=2e-6 l=13e-6 b=0
xr1a_94 r1a_94 r1a_95 0 rppd w=2e-6 l=13e-6 b=0
xr1a_95 r1a_95 r1a_96 0 rppd w=2e-6 l=13e-6 b=0
xr1a_96 r1a_96 r1a_97 0 rppd w=2e-6 l=13e-6 b=0
xr1a_97 r1a_97 r1a_98 0 rppd w=2e-6 l=13e-6 b=0
xr1a_98 r1a_98 r1a_99 0 rppd w=2e-6 l=13e-6 b=0
xr1a_99 r1a_99 r1a_100 0 rppd w=2e-6 l=13e-6 b=0
xr1a_100 r1a_100 r1a_101 0 rppd w=2e-6 l=13e-6 b=0
xr1a_101 r1a_101 r1a_102 0 rppd w=2e-6 l=13e-6 b=0
xr1a_102 r1a_102 r1a_103 0 rppd w=2e-6 l=13e-6 b=0
xr1a_103 r1a_103 r1a_104 0 rppd w=2e-6 l=13e-6 b=0
xr1a_104 r1a_104 r1a_105 0 rppd w=2e-6 l=13e-6 b=0
xr1a_105 r1a_105 r1a_106 0 rppd w=2e-6 l=13e-6 b=0
xr1a_106 r1a_106 r1a_107 0 rppd w=2e-6 l=13e-6 b=0
xr1a_107 r1a_107 r1a_108 0 rppd w=2e-6 l=13e-6 b=0
xr1a_108 r1a_108 r1a_109 0 rppd w=2e-6 l=13e-6 b=0
xr1a_109 r1a_109 r1a_110 0 rppd w=2e-6 l=13e-6 b=0
xr1a_110 r1a_110 r1a_111 0 rppd w=2e-6 l=13e-6 b=0
xr1a_111 r1a_111 r1a_112 0 rppd w=2e-6 l=13e-6 b=0
xr1a_112 r1a_112 r1a_113 0 rppd w=2e-6 l=13e-6 b=0
xr1a_113 r1a_113 r1a_114 0 rppd w=2e-6 l=13e-6 b=0
xr1a_114 r1a_114 r1a_115 0 rppd w=2e-6 l=13e-6 b=0
xr1a_p2_0 r1a_115 r1a_116 0 rppd w=2e-6 l=13e-6 b=0
xr1a_p2_1 r1a_115 r1a_116 0 rppd w=2e-6 l=13e-6 b=0
xr1a_p4_0 r1a_116 0 0 rppd w=2e-6 l=13e-6 b=0
xr1a_p4_1 r1a_116 0 0 rppd w=2e-6 l=13e-6 b=0
xr1a_p4_2 r1a_116 0 0 rppd w=2e-6 l=13e-6 b=0
xr1a_p4_3 r1a_116 0 0 rppd w=2e-6 l=13e-6 b=0
xr1b_0 r1b_top r1b_1 0 rppd w=2e-6 l=13e-6 b=0
xr1b_1 r1b_1 r1b_2 0 rppd w=2e-6 l=13e-6 b=0
xr1b_2 r1b_2 r1b_3 0 rppd w=2e-6 l=13e-6 b=0
xr1b_3 r1b_3 r1b_4 0 rppd w=2e-6 l=13e-6 b=0
xr1b_4 r1b_4 r1b_5 0 rppd w=2e-6 l=13e-6 b=0
xr1b_5 r1b_5 r1b_6 0 rppd w=2e-6 l=13e-6 b=0
xr1b_6 r1b_6 r1b_7 0 rppd w=2e-6 l=13e-6 b=0
xr1b_7 r1b_7 r1b_8 0 rppd w=2e-6 l=13e-6 b=0
xr1b_8 r1b_8 r1b_9 0 rppd w=2e-6 l=13e-6 b=0
xr1b_9 r1b_9 r1b_10 0 rppd w=2e-6 l=13e-6 b=0
xr1b_10 r1b_10 r1b_11 0 rppd w=2e-6 l=13e-6 b=0
xr1b_11 r1b_11 r1b_12 0 rppd w=2e-6 l=13e-6 b=0
xr1b_12 r1b_12 r1b_13 0 rppd w=2e-6 l=13e-6 b=0
xr1b_13 r1b_13 r1b_14 0 rppd w=2e-6 l=13e-6 b=0
xr1b_14 r1b_14 r1b_15 0 rppd w=2e-6 l=13e-6 b=0
xr1b_15 r1b_15 r1b_16 0 rppd w=2e-6 l=13e-6 b=0
xr1b_16 r1b_16 r1b_17 0 rppd w=2e-6 l=13e-6 b=0
xr1b_17 r1b_17 r1b_18 0 rppd w=2e-6 l=13e-6 b=0
xr1b_18 r1b_18 r1b_19 0 rppd w=2e-6 l=13e-6 b=0
xr1b_19 r1b_19 r1b_20 0 rppd w=2e-6 l=13e-6 b=0
xr1b_20 r1b_20 r1b_21 0 rppd w=2e-6 l=13e-6 b=0
xr1b_21 r1b_21 r1b_22 0 rppd w=2e-6 l=13e-6 b=0
xr1b_22 r1b_22 r1b_23 0 rppd w=2e-6 l=13e-6 b=0
xr1b_23 r1b_23 r1b_24 0 rppd w=2e-6 l=13e-6 b=0
xr1b_24 r1b_24 r1b_25 0 rppd w=2e-6 l=13e-6 b=0
xr1b_25 r1b_25 r1b_26 0 rppd w=2e-6 l=13e-6 b=0
xr1b_26 r1b_26 r1b_27 0 rppd w=2e-6 l=13e-6 b=0
xr1b_27 r1b_27 r1b_28 0 rppd w=2e-6 l=13e-6 b=0
xr1b_28 r1b_28 r1b_29 0 rppd w=2e-6 l=13e-6 b=0
xr1b_29 r1b_29 r1b_30 0 rppd w=2e-6 l=13e-6 b=0
xr1b_30 r1b_30 r1b_31 0 rppd w=2e-6 l=13e-6 b=0
xr1b_31 r1b_31 r1b_32 0 rppd w=2e-6 l=13e-6 b=0
xr1b_32 r1b_32 r1b_33 0 rppd w=2e-6 l=13e-6 b=0
xr1b_33 r1b_33 r1b_34 0 rppd w=2e-6 l=13e-6 b=0
xr1b_34 r1b_34 r1b_35 0 rppd w=2e-6 l=13e-6 b=0
xr1b_35 r1b_35 r1b_36 0 rppd w=2e-6 l=13e-6 b=0
xr1b_36 r1b_36 r1b_37 0 rppd w=2e-6 l=13e-6 b=0
xr1b_37 r1b_37 r1b_38 0 rppd w=2e-6 l=13e-6 b=0
xr1b_38 r1b_38 r1b_39 0 rppd w=2e-6 l=13e-6 b=0
xr1b_39 r1b_39 r1b_40 0 rppd w=2e-6 l=13e-6 b=0
xr1b_40 r1b_40 r1b_41 0 rppd w=2e-6 l=13e-6 b=0
xr1b_41 r1b_41 r1b_42 0 rppd w=2e-6 l=13e-6 b=0
xr1b_42 r1b_42 r1b_43 0 rppd w=2e-6 l=13e-6 b=0
xr1b_43 r1b_43 r1b_44 0 rppd w=2e-6 l=13e-6 b=0
xr1b_44 r1b_44 r1b_45 0 rppd w=2e-6 l=13e-6 b=0
xr1b_45 r1b_45 r1b_46 0 rppd w=2e-6 l=13e-6 b=0
xr1b_46 r1b_46 r1b_47 0 rppd w=2e-6 l=13e-6 b=0
xr1b_47 r1b_47 r1b_48 0 rppd w=2e-6 l=13e-6 b=0
xr1b_48 r1b_48 r1b_49 0 rppd w=2e-6 l=13e-6 b=0
xr1b_49 r1b_49 r1b_50 0 rppd w=2e-6 l=13e-6 b=0
xr1b_50 r1b_50 r1b_51 0 rppd w=2e-6 l=13e-6 b=0
xr1b_51 r1b_51 r1b_52 0 rppd w=2e-6 l=13e-6 b=0
xr1b_52 r1b_52 r1b_53 0 rppd w=2e-6 l=13e-6 b=0
xr1b_53 r1b_53 r1b_54 0 rppd w=2e-6 l=13e-6 b=0
xr1b_54 r1b_54 r1b_55 0 rppd w=2e-6 l=13e-6 b=0
xr1b_55 r1b_55 r1b_56 0 rppd w=2e-6 l=13e-6 b=0
xr1b_56 r1b_56 r1b_57 0 rppd w=2e-6 l=13e-6 b=0
xr1b_57 r1b_57 r1b_58 0 rppd w=2e-6 l=13e-6 b=0
xr1b_58 r1b_58 r1b_59 0 rppd w=2e-6 l=13e-6 b=0
xr1b_59 r1b_59 r1b_60 0 rppd w=2e-6 l=13e-6 b=0
xr1b_60 r1b_60 r1b_61 0 rppd w=2e-6 l=13e-6 b=0
xr1b_61 r1b_61 r1b_62 0 rppd w=2e-6 l=13e-6 b=0
xr1b_62 r1b_62 r1b_63 0 rppd w=2e-6 l=13e-6 b=0
xr1b_63 r1b_63 r1b_64 0 rppd w=2e-6 l=13e-6 b=0
xr1b_64 r1b_64 r1b_65 0 rppd w=2e-6 l=13e-6 b=0
xr1b_65 r1b_65 r1b_66 0 rppd w=2e-6 l=13e-6 b=0
xr1b_66 r1b_66 r1b_67 0 rppd w=2e-6 l=13e-6 b=0
xr1b_67 r1b_67 r1b_68 0 rppd w=2e-6 l=13e-6 b=0
xr1b_68 r1b_68 r1b_69 0 rppd w=2e-6 l=13e-6 b=0
xr1b_69 r1b_69 r1b_70 0 rppd w=2e-6 l=13e-6 b=0
xr1b_70 r1b_70 r1b_71 0 rppd w=2e-6 l=13e-6 b=0
xr1b_71 r1b_71 r1b_72 0 rppd w=2e-6 l=13e-6 b=0
xr1b_72 r1b_72 r1b_73 0 rppd w=2e-6 l=13e-6 b=0
xr1b_73 r1b_73 r1b_74 0 rppd w=2e-6 l=13e-6 b=0
xr1b_74 r1b_74 r1b_75 0 rppd w=2e-6 l=13e-6 b=0
xr1b_75 r1b_75 r1b_76 0 rppd w=2e-6 l=13e-6 b=0
xr1b_76 r1b_76 r1b_77 0 rppd w=2e-6 l=13e-6 b=0
xr1b_77 r1b_77 r1b_78 0 rppd w=2e-6 l=13e-6 b=0
xr1b_78 r1b_78 r1b_79 0 rppd w=2e-6 l=13e-6 b=0
xr1b_79 r1b_79 r1b_80 0 rppd w=2e-6 l=13e-6 b=0
xr1b_80 r1b_80 r1b_81 0 rppd w=2e-6 l=13e-6 b=0
xr1b_81 r1b_81 r1b_82 0 rppd w=2e-6 l=13e-6 b=0
xr1b_82 r1b_82 r1b_83 0 rppd w=2e-6 l=13e-6 b=0
xr1b_83 r1b_83 r1b_84 0 rppd w=2e-6 l=13e-6 b=0
xr1b_84 r1b_84 r1b_85 0 rppd w=2e-6 l=13e-6 b=0
xr1b_85 r1b_85 r1b_86 0 rppd w=2e-6 l=13e-6 b=0
xr1b_86 r1b_86 r1b_87 0 rppd w=2e-6 l=13e-6 b=0
xr1b_87 r1b_87 r1b_88 0 rppd w=2e-6 l=13e-6 b=0
xr1b_88 r1b_88 r1b_89 0 rppd w=2e-6 l=13e-6 b=0
xr1b_89 r1b_89 r1b_90 0 rppd w=2e-6 l=13e-6 b=0
xr1b_90 r1b_90 r1b_91 0 rppd w=2e-6 l=13e-6 b=0
xr1b_91 r1b_91 r1b_92 0 rppd w=2e-6 l=13e-6 b=0
xr1b_92 r1b_92 r1b_93 0 rppd w=2e-6 l=13e-6 b=0
xr1b_93 r1b_93 r1b_94 0 rppd w=2e-6 l=13e-6 b=0
xr1b_94 r1b_94 r1b_95 0 rppd w=2e-6 l=13e-6 b=0
xr1b_95 r1b_95 r1b_96 0 rppd w=2e-6 l=13e-6 b=0
xr1b_96 r1b_96 r1b_97 0 rppd w=2e-6 l=13e-6 b=0
xr1b_97 r1b_97 r1b_98 0 rppd w=2e-6 l=13e-6 b=0
xr1b_98 r1b_98 r1b_99 0 rppd w=2e-6 l=13e-6 b=0
xr1b_99 r1b_99 r1b_100 0 rppd w=2e-6 l=13e-6 b=0
xr1b_100 r1b_100 r1b_101 0 rppd w=2e-6 l=13e-6 b=0
xr1b_101 r1b_101 r1b_102 0 rppd w=2e-6 l=13e-6 b=0
xr1b_102 r1b_102 r1b_103 0 rppd w=2e-6 l=13e-6 b=0
xr1b_103 r1b_103 r1b_104 0 rppd w=2e-6 l=13e-6 b=0
xr1b_104 r1b_104 r1b_105 0 rppd w=2e-6 l=13e-6 b=0
xr1b_105 r1b_105 r1b_106 0 rppd w=2e-6 l=13e-6 b=0
xr1b_106 r1b_106 r1b_107 0 rppd w=2e-6 l=13e-6 b=0
xr1b_107 r1b_107 r1b_108 0 rppd w=2e-6 l=13e-6 b=0
xr1b_108 r1b_108 r1b_109 0 rppd w=2e-6 l=13e-6 b=0
xr1b_109 r1b_109 r1b_110 0 rppd w=2e-6 l=13e-6 b=0
xr1b_110 r1b_110 r1b_111 0 rppd w=2e-6 l=13e-6 b=0
xr1b_111 r1b_111 r1b_112 0 rppd w=2e-6 l=13e-6 b=0
xr1b_112 r1b_112 r1b_113 0 rppd w=2e-6 l=13e-6 b=0
xr1b_113 r1b_113 r1b_114 0 rppd w=2e-6 l=13e-6 b=0
xr1b_114 r1b_114 r1b_115 0 rppd w=2e-6 l=13e-6 b=0
xr1b_p2_0 r1b_115 r1b_116 0 rppd w=2e-6 l=13e-6 b=0
xr1b_p2_1 r1b_115 r1b_116 0 rppd w=2e-6 l=13e-6 b=0
xr1b_p4_0 r1b_116 0 0 rppd w=2e-6 l=13e-6 b=0
xr1b_p4_1 r1b_116 0 0 rppd w=2e-6 l=13e-6 b=0
xr1b_p4_2 r1b_116 0 0 rppd w=2e-6 l=13e-6 b=0
xr1b_p4_3 r1b_116 0 0 rppd w=2e-6 l=13e-6 b=0
xr2_0 r2_top r2_1 0 rppd w=2e-6 l=13e-6 b=0
xr2_1 r2_1 r2_2 0 rppd w=2e-6 l=13e-6 b=0
xr2_2 r2_2 r2_3 0 rppd w=2e-6 l=13e-6 b=0
xr2_3 r2_3 r2_4 0 rppd w=2e-6 l=13e-6 b=0
xr2_4 r2_4 r2_5 0 rppd w=2e-6 l=13e-6 b=0
xr2_5 r2_5 r2_6 0 rppd w=2e-6 l=13e-6 b=0
xr2_6 r2_6 r2_7 0 rppd w=2e-6 l=13e-6 b=0
xr2_7 r2_7 r2_8 0 rppd w=2e-6 l=13e-6 b=0
xr2_8 r2_8 r2_9 0 rppd w=2e-6 l=13e-6 b=0
xr2_9 r2_9 r2_10 0 rppd w=2e-6 l=13e-6 b=0
xr2_10 r2_10 r2_11 0 rppd w=2e-6 l=13e-6 b=0
xr2_11 r2_11 r2_12 0 rppd w=2e-6 l=13e-6 b=0
xr2_12 r2_12 r2_13 0 rppd w=2e-6 l=13e-6 b=0
xr2_13 r2_13 r2_14 0 rppd w=2e-6 l=13e-6 b=0
xr2_14 r2_14 r2_15 0 rppd w=2e-6 l=13e-6 b=0
xr2_15 r2_15 0 0 rppd w=2e-6 l=13e-6 b=0
xr3_0 r3_top r3_1 0 rppd w=2e-6 l=13e-6 b=0
xr3_1 r3_1 r3_2 0 rppd w=2e-6 l=13e-6 b=0
xr3_2 r3_2 r3_3 0 rppd w=2e-6 l=13e-6 b=0
xr3_3 r3_3 r3_4 0 rppd w=2e-6 l=13e-6 b=0
xr3_4 r3_4 r3_5 0 rppd w=2e-6 l=13e-6 b=0
xr3_5 r3_5 r3_6 0 rppd w=2e-6 l=13e-6 b=0
xr3_6 r3_6 r3_7 0 rppd w=2e-6 l=13e-6 b=0
xr3_7 r3_7 r3_8 0 rppd w=2e-6 l=13e-6 b=0
xr3_8 r3_8 r3_9 0 rppd w=2e-6 l=13e-6 b=0
xr3_9 r3_9 r3_10 0 rppd w=2e-6 l=13e-6 b=0
xr3_10 r3_10 r3_11 0 rppd w=2e-6 l=13e-6 b=0
xr3_11 r3_11 r3_12 0 rppd w=2e-6 l=13e-6 b=0
xr3_12 r3_12 r3_13 0 rppd w=2e-6 l=13e-6 b=0
xr3_13 r3_13 r3_14 0 rppd w=2e-6 l=13e-6 b=0
xr3_14 r3_14 r3_15 0 rppd w=2e-6 l=13e-6 b=0
xr3_15 r3_15 r3_16 0 rppd w=2e-6 l=13e-6 b=0
xr3_16 r3_16 r3_17 0 rppd w=2e-6 l=13e-6 b=0
xr3_17 r3_17 r3_18 0 rppd w=2e-6 l=13e-6 b=0
xr3_18 r3_18 r3_19 0 rppd w=2e-6 l=13e-6 b=0
xr3_19 r3_19 r3_20 0 rppd w=2e-6 l=13e-6 b=0
xr3_20 r3_20 r3_21 0 rppd w=2e-6 l=13e-6 b=0
xr3_21 r3_21 r3_22 0 rppd w=2e-6 l=13e-6 b=0
xr3_22 r3_22 r3_23 0 rppd w=2e-6 l=13e-6 b=0
xr3_23 r3_23 r3_24 0 rppd w=2e-6 l=13e-6 b=0
xr3_24 r3_24 r3_25 0 rppd w=2e-6 l=13e-6 b=0
xr3_25 r3_25 r3_26 0 rppd w=2e-6 l=13e-6 b=0
xr3_26 r3_26 r3_27 0 rppd w=2e-6 l=13e-6 b=0
xr3_27 r3_27 r3_28 0 rppd w=2e-6 l=13e-6 b=0
xr3_28 r3_28 r3_29 0 rppd w=2e-6 l=13e-6 b=0
xr3_29 r3_29 r3_30 0 rppd w=2e-6 l=13e-6 b=0
xr3_30 r3_30 r3_31 0 rppd w=2e-6 l=13e-6 b=0
xr3_31 r3_31 r3_32 0 rppd w=2e-6 l=13e-6 b=0
xr3_32 r3_32 r3_33 0 rppd w=2e-6 l=13e-6 b=0
xr3_33 r3_33 r3_34 0 rppd w=2e-6 l=13e-6 b=0
xr3_34 r3_34 r3_35 0 rppd w=2e-6 l=13e-6 b=0
xr3_35 r3_35 r3_36 0 rppd w=2e-6 l=13e-6 b=0
xr3_36 r3_36 r3_37 0 rppd w=2e-6 l=13e-6 b=0
xr3_37 r3_37 r3_38 0 rppd w=2e-6 l=13e-6 b=0
xr3_38 r3_38 r3_39 0 rppd w=2e-6 l=13e-6 b=0
xr3_39 r3_39 r3_40 0 rppd w=2e-6 l=13e-6 b=0
xr3_40 r3_40 r3_41 0 rppd w=2e-6 l=13e-6 b=0
xr3_41 r3_41 r3_42 0 rppd w=2e-6 l=13e-6 b=0
xr3_42 r3_42 r3_43 0 rppd w=2e-6 l=13e-6 b=0
xr3_43 r3_43 r3_44 0 rppd w=2e-6 l=13e-6 b=0
xr3_44 r3_44 r3_45 0 rppd w=2e-6 l=13e-6 b=0
xr3_45 r3_45 r3_46 0 rppd w=2e-6 l=13e-6 b=0
xr3_46 r3_46 r3_47 0 rppd w=2e-6 l=13e-6 b=0
xr3_47 r3_47 r3_48 0 rppd w=2e-6 l=13e-6 b=0
xr3_48 r3_48 r3_49 0 rppd w=2e-6 l=13e-6 b=0
xr3_49 r3_49 r3_50 0 rppd w=2e-6 l=13e-6 b=0
xr3_50 r3_50 r3_51 0 rppd w=2e-6 l=13e-6 b=0
xr3_51 r3_51 r3_52 0 rppd w=2e-6 l=13e-6 b=0
xr3_52 r3_52 r3_53 0 rppd w=2e-6 l=13e-6 b=0
xr3_53 r3_53 r3_54 0 rppd w=2e-6 l=13e-6 b=0
xr3_54 r3_54 r3_55 0 rppd w=2e-6 l=13e-6 b=0
xr3_55 r3_55 r3_56 0 rppd w=2e-6 l=13e-6 b=0
xr3_56 r3_56 r3_57 0 rppd w=2e-6 l=13e-6 b=0
xr3_57 r3_57 r3_58 0 rppd w=2e-6 l=13e-6 b=0
xr3_58 r3_58 r3_59 0 rppd w=2e-6 l=13e-6 b=0
xr3_59 r3_59 r3_60 0 rppd w=2e-6 l=13e-6 b=0
xr3_60 r3_60 r3_61 0 rppd w=2e-6 l=13e-6 b=0
xr3_61 r3_61 r3_62 0 rppd w=2e-6 l=13e-6 b=0
xr3_62 r3_62 r3_63 0 rppd w=2e-6 l=13e-6 b=0
xr3_63 r3_63 r3_64 0 rppd w=2e-6 l=13e-6 b=0
xr3_64 r3_64 r3_65 0 rppd w=2e-6 l=13e-6 b=0
xr3_65 r3_65 r3_66 0 rppd w=2e-6 l=13e-6 b=0
xr3_66 r3_66 r3_67 0 rppd w=2e-6 l=13e-6 b=0
xr3_67 r3_67 r3_68 0 rppd w=2e-6 l=13e-6 b=0
xr3_68 r3_68 r3_69 0 rppd w=2e-6 l=13e-6 b=0
xr3_69 r3_69 r3_70 0 rppd w=2e-6 l=13e-6 b=0
xr3_70 r3_70 r3_71 0 rppd w=2e-6 l=13e-6 b=0
xr3_71 r3_71 r3_72 0 rppd w=2e-6 l=13e-6 b=0
xr3_72 r3_72 r3_73 0 rppd w=2e-6 l=13e-6 b=0
xr3_73 r3_73 r3_74 0 rppd w=2e-6 l=13e-6 b=0
xr3_74 r3_74 r3_75 0 rppd w=2e-6 l=13e-6 b=0
xr3_75 r3_75 r3_76 0 rppd w=2e-6 l=13e-6 b=0
xr3_76 r3_76 r3_77 0 rppd w=2e-6 l=13e-6 b=0
xr3_77 r3_77 r3_78 0 rppd w=2e-6 l=13e-6 b=0
xr3_78 r3_78 r3_79 0 rppd w=2e-6 l=13e-6 b=0
xr3_79 r3_79 r3_80 0 rppd w=2e-6 l=13e-6 b=0
xr3_80 r3_80 r3_81 0 rppd w=2e-6 l=13e-6 b=0
xr3_81 r3_81 r3_82 0 rppd w=2e-6 l=13e-6 b=0
xr3_82 r3_82 r3_83 0 rppd w=2e-6 l=13e-6 b=0
xr3_83 r3_83 r3_84 0 rppd w=2e-6 l=13e-6 b=0
xr3_84 r3_84 r3_85 0 rppd w=2e-6 l=13e-6 b=0
xr3_85 r3_85 r3_86 0 rppd w=2e-6 l=13e-6 b=0
xr3_86 r3_86 r3_87 0 rppd w=2e-6 l=13e-6 b=0
xr3_87 r3_87 r3_88 0 rppd w=2e-6 l=13e-6 b=0
xr3_88 r3_88 r3_89 0 rppd w=2e-6 l=13e-6 b=0
xr3_89 r3_89 r3_90 0 rppd w=2e-6 l=13e-6 b=0
xr3_90 r3_90 r3_91 0 rppd w=2e-6 l=13e-6 b=0
xr3_91 r3_91 r3_92 0 rppd w=2e-6 l=13e-6 b=0
xr3_92 r3_92 r3_93 0 rppd w=2e-6 l=13e-6 b=0
xr3_93 r3_93 r3_94 0 rppd w=2e-6 l=13e-6 b=0
xr3_94 r3_94 r3_95 0 rppd w=2e-6 l=13e-6 b=0
xr3_95 r3_95 r3_96 0 rppd w=2e-6 l=13e-6 b=0
xr3_96 r3_96 r3_97 0 rppd w=2e-6 l=13e-6 b=0
xr3_97 r3_97 r3_98 0 rppd w=2e-6 l=13e-6 b=0
xr3_98 r3_98 r3_99 0 rppd w=2e-6 l=13e-6 b=0
xr3_99 r3_99 r3_100 0 rppd w=2e-6 l=13e-6 b=0
xr3_100 r3_100 r3_101 0 rppd w=2e-6 l=13e-6 b=0
xr3_101 r3_101 r3_102 0 rppd w=2e-6 l=13e-6 b=0
xr3_102 r3_102 r3_103 0 rppd w=2e-6 l=13e-6 b=0
xr3_103 r3_103 r3_104 0 rppd w=2e-6 l=13e-6 b=0
xr3_104 r3_104 0 0 rppd w=2e-6 l=13e-6 b=0
xr4_0 r4_top r4_1 0 rppd w=2e-6 l=13e-6 b=0
xr4_1 r4_1 r4_2 0 rppd w=2e-6 l=13e-6 b=0
xr4_2 r4_2 r4_3 0 rppd w=2e-6 l=13e-6 b=0
xr4_3 r4_3 r4_4 0 rppd w=2e-6 l=13e-6 b=0
xr4_4 r4_4 r4_5 0 rppd w=2e-6 l=13e-6 b=0
xr4_5 r4_5 r4_6 0 rppd w=2e-6 l=13e-6 b=0
xr4_6 r4_6 r4_7 0 rppd w=2e-6 l=13e-6 b=0
xr4_7 r4_7 r4_8 0 rppd w=2e-6 l=13e-6 b=0
xr4_8 r4_8 r4_9 0 rppd w=2e-6 l=13e-6 b=0
xr4_9 r4_9 r4_10 0 rppd w=2e-6 l=13e-6 b=0
xr4_10 r4_10 r4_11 0 rppd w=2e-6 l=13e-6 b=0
xr4_11 r4_11 r4_12 0 rppd w=2e-6 l=13e-6 b=0
xr4_12 r4_12 r4_13 0 rppd w=2e-6 l=13e-6 b=0
xr4_13 r4_13 r4_14 0 rppd w=2e-6 l=13e-6 b=0
xr4_14 r4_14 r4_15 0 rppd w=2e-6 l=13e-6 b=0
xr4_15 r4_15 r4_16 0 rppd w=2e-6 l=13e-6 b=0
xr4_16 r4_16 r4_17 0 rppd w=2e-6 l=13e-6 b=0
xr4_17 r4_17 r4_18 0 rppd w=2e-6 l=13e-6 b=0
xr4_18 r4_18 r4_19 0 rppd w=2e-6 l=13e-6 b=0
xr4_19 r4_19 r4_20 0 rppd w=2e-6 l=13e-6 b=0
xr4_20 r4_20 r4_21 0 rppd w=2e-6 l=13e-6 b=0
xr4_21 r4_21 r4_22 0 rppd w=2e-6 l=13e-6 b=0
xr4_22 r4_22 r4_23 0 rppd w=2e-6 l=13e-6 b=0
xr4_23 r4_23 0 0 rppd w=2e-6 l=13e-6 b=0
