* ==============================================================================
* adc_core.spice  analog core of the 5-bit flash converter
* ==============================================================================
* Wire capacitors marked "wire" are estimated wire loads, not extracted.

.subckt adc_core VDDA VSSA VINP VINN VREFH VREFL IBIAS CLK PD CAL SEL127 SEL126 SEL125 SEL124 SEL123
+ SEL122 SEL121 SEL120 SEL119 SEL118 SEL117 SEL116 SEL115 SEL114 SEL113 SEL112 SEL111 SEL110 SEL109
+ SEL108 SEL107 SEL106 SEL105 SEL104 SEL103 SEL102 SEL101 SEL100 SEL99 SEL98 SEL97 SEL96 SEL95 SEL94
+ SEL93 SEL92 SEL91 SEL90 SEL89 SEL88 SEL87 SEL86 SEL85 SEL84 SEL83 SEL82 SEL81 SEL80 SEL79 SEL78
+ SEL77 SEL76 SEL75 SEL74 SEL73 SEL72 SEL71 SEL70 SEL69 SEL68 SEL67 SEL66 SEL65 SEL64 SEL63 SEL62
+ SEL61 SEL60 SEL59 SEL58 SEL57 SEL56 SEL55 SEL54 SEL53 SEL52 SEL51 SEL50 SEL49 SEL48 SEL47 SEL46
+ SEL45 SEL44 SEL43 SEL42 SEL41 SEL40 SEL39 SEL38 SEL37 SEL36 SEL35 SEL34 SEL33 SEL32 SEL31 SEL30
+ SEL29 SEL28 SEL27 SEL26 SEL25 SEL24 SEL23 SEL22 SEL21 SEL20 SEL19 SEL18 SEL17 SEL16 SEL15 SEL14
+ SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 THERM31 THERM30 THERM29
+ THERM28 THERM27 THERM26 THERM25 THERM24 THERM23 THERM22 THERM21 THERM20 THERM19 THERM18 THERM17
+ THERM16 THERM15 THERM14 THERM13 THERM12 THERM11 THERM10 THERM9 THERM8 THERM7 THERM6 THERM5 THERM4
+ THERM3 THERM2 THERM1 CLKL

* ------------------------------------------------------------------------------
* Supply branches
* ------------------------------------------------------------------------------
* Each block group draws VDDA through its own 0 V source, so that a bench can
* read the group's current.  VSSA stays common.

vbranch_ladder  VDDA VDDA_LADDER  0
vbranch_bias    VDDA VDDA_BIAS    0
vbranch_loop    VDDA VDDA_LOOP    0
vbranch_clock   VDDA VDDA_CLOCK   0
vbranch_slices  VDDA VDDA_SLICES  0
vbranch_dummies VDDA VDDA_DUMMIES 0

* ------------------------------------------------------------------------------
* Reference, bias and clock
* ------------------------------------------------------------------------------

xladder VREFH VREFL T128 T127 T126 T125 T124 T123 T122 T121 T120 T119 T118 T117 T116 T115 T114 T113
+ T112 T111 T110 T109 T108 T107 T106 T105 T104 T103 T102 T101 T100 T99 T98 T97 T96 T95 T94 T93 T92
+ T91 T90 T89 T88 T87 T86 T85 T84 T83 T82 T81 T80 T79 T78 T77 T76 T75 T74 T73 T72 T71 T70 T69 T68
+ T67 T66 T65 T64 T63 T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47 T46 T45 T44
+ T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20
+ T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 PD VDDA_LADDER VSSA ladder
xbias IBIAS NBIAS PD VDDA_BIAS VSSA bias
xloop T72 T56 T64 T96 T32 NBIAS VTAIL PD VDDA_LOOP VSSA gain_loop
xclock CLK PD CLKC CLKL VDDA_CLOCK VSSA clock_driver
xboost CLK PD CAL VGATE VDDA_CLOCK VSSA boost

* ------------------------------------------------------------------------------
* Preamp array, P0 at T2 to P7 at T30, with the end dummies
* ------------------------------------------------------------------------------

xdbot VINP VINN T0 T127 T1 T127 CAL VGATE VTAIL PD CLKC_DBOT OUTPD OUTND OUTP0 OUTN0 THERM1 VDDA_DUMMIES VSSA dummy_bottom
xp0 VINP VINN T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 T113 T114 T115 T116 T117 T118
+ T119 T120 T121 T122 T123 T124 T125 T126 T127 T128 SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8
+ SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 T9 T120 CAL VGATE VTAIL PD CLKC_P0 OUTP0 OUTN0 OUTP1 OUTN1 THERM5
+ THERM4 THERM3 THERM2 VDDA_SLICES VSSA slice_schematic
xp1 VINP VINN T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17 T16 T97 T98 T99 T100 T101
+ T102 T103 T104 T105 T106 T107 T108 T109 T110 T111 T112 SEL31 SEL30 SEL29 SEL28 SEL27 SEL26 SEL25
+ SEL24 SEL23 SEL22 SEL21 SEL20 SEL19 SEL18 SEL17 SEL16 T25 T104 CAL VGATE VTAIL PD CLKC_P1 OUTP1 OUTN1 OUTP2
+ OUTN2 THERM9 THERM8 THERM7 THERM6 VDDA_SLICES VSSA slice_schematic
xp2 VINP VINN T47 T46 T45 T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T81 T82 T83 T84 T85
+ T86 T87 T88 T89 T90 T91 T92 T93 T94 T95 T96 SEL47 SEL46 SEL45 SEL44 SEL43 SEL42 SEL41 SEL40 SEL39
+ SEL38 SEL37 SEL36 SEL35 SEL34 SEL33 SEL32 T41 T88 CAL VGATE VTAIL PD CLKC_P2 OUTP2 OUTN2 OUTP3 OUTN3
+ THERM13 THERM12 THERM11 THERM10 VDDA_SLICES VSSA slice_schematic
xp3 VINP VINN T63 T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T65 T66 T67 T68 T69
+ T70 T71 T72 T73 T74 T75 T76 T77 T78 T79 T80 SEL63 SEL62 SEL61 SEL60 SEL59 SEL58 SEL57 SEL56 SEL55
+ SEL54 SEL53 SEL52 SEL51 SEL50 SEL49 SEL48 T57 T72 CAL VGATE VTAIL PD CLKC_P3 OUTP3 OUTN3 OUTP4 OUTN4
+ THERM17 THERM16 THERM15 THERM14 VDDA_SLICES VSSA slice
xp4 VINP VINN T79 T78 T77 T76 T75 T74 T73 T72 T71 T70 T69 T68 T67 T66 T65 T64 T49 T50 T51 T52 T53
+ T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 T64 SEL79 SEL78 SEL77 SEL76 SEL75 SEL74 SEL73 SEL72 SEL71
+ SEL70 SEL69 SEL68 SEL67 SEL66 SEL65 SEL64 T72 T55 CAL VGATE VTAIL PD CLKC_P4 OUTP4 OUTN4 OUTP5 OUTN5
+ THERM21 THERM20 THERM19 THERM18 VDDA_SLICES VSSA slice_schematic
xp5 VINP VINN T95 T94 T93 T92 T91 T90 T89 T88 T87 T86 T85 T84 T83 T82 T81 T80 T33 T34 T35 T36 T37
+ T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 SEL95 SEL94 SEL93 SEL92 SEL91 SEL90 SEL89 SEL88 SEL87
+ SEL86 SEL85 SEL84 SEL83 SEL82 SEL81 SEL80 T88 T39 CAL VGATE VTAIL PD CLKC_P5 OUTP5 OUTN5 OUTP6 OUTN6
+ THERM25 THERM24 THERM23 THERM22 VDDA_SLICES VSSA slice_schematic
xp6 VINP VINN T111 T110 T109 T108 T107 T106 T105 T104 T103 T102 T101 T100 T99 T98 T97 T96 T17 T18
+ T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 SEL111 SEL110 SEL109 SEL108 SEL107 SEL106
+ SEL105 SEL104 SEL103 SEL102 SEL101 SEL100 SEL99 SEL98 SEL97 SEL96 T104 T23 CAL VGATE VTAIL PD CLKC_P6 OUTP6
+ OUTN6 OUTP7 OUTN7 THERM29 THERM28 THERM27 THERM26 VDDA_SLICES VSSA slice_schematic
xp7 VINP VINN T127 T126 T125 T124 T123 T122 T121 T120 T119 T118 T117 T116 T115 T114 T113 T112 T1 T2
+ T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 SEL127 SEL126 SEL125 SEL124 SEL123 SEL122 SEL121
+ SEL120 SEL119 SEL118 SEL117 SEL116 SEL115 SEL114 SEL113 SEL112 T120 T7 CAL VGATE VTAIL PD CLKC_P7 OUTP7
+ OUTN7 OUTPU OUTNU THERM31 THERM30 VDDA_SLICES VSSA slice_end
xdtop VINP VINN T128 T1 T128 T0 CAL VGATE VTAIL PD OUTPU OUTNU VDDA_DUMMIES VSSA dummy_top

* ------------------------------------------------------------------------------
* Comparator clock strap
* ------------------------------------------------------------------------------
* CLKC runs up the column on the slices' 1 um metal 4 strap, fed at its middle
* between P3 and P4.  Each slice pitch of 78.4 um is 3.7 ohm; the strap's
* capacitance is in the slices' wire loads.

rclkc_dbot CLKC_DBOT CLKC_P0   3.7
rclkc_p0   CLKC_P0   CLKC_P1   3.7
rclkc_p1   CLKC_P1   CLKC_P2   3.7
rclkc_p2   CLKC_P2   CLKC_P3   3.7
rclkc_p3   CLKC_P3   CLKC      1.85
rclkc_p4   CLKC      CLKC_P4   1.85
rclkc_p5   CLKC_P4   CLKC_P5   3.7
rclkc_p6   CLKC_P5   CLKC_P6   3.7
rclkc_p7   CLKC_P6   CLKC_P7   3.7

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cwire_vinp  VINP  VSSA 60f
cwire_vinn  VINN  VSSA 60f
cwire_vtail VTAIL VSSA 50f
cwire_clkc  CLKC  VSSA 80f
cwire_cal   CAL   VSSA 30f
cwire_vgate VGATE VSSA 60f
cwire_pd    PD    VSSA 30f
cwire_t0    T0    VSSA 4f
cwire_t1    T1    VSSA 4f
cwire_t2    T2    VSSA 4f
cwire_t3    T3    VSSA 4f
cwire_t4    T4    VSSA 4f
cwire_t5    T5    VSSA 4f
cwire_t6    T6    VSSA 4f
cwire_t7    T7    VSSA 4f
cwire_t8    T8    VSSA 4f
cwire_t9    T9    VSSA 4f
cwire_t10   T10   VSSA 4f
cwire_t11   T11   VSSA 4f
cwire_t12   T12   VSSA 4f
cwire_t13   T13   VSSA 4f
cwire_t14   T14   VSSA 4f
cwire_t15   T15   VSSA 4f
cwire_t16   T16   VSSA 4f
cwire_t17   T17   VSSA 4f
cwire_t18   T18   VSSA 4f
cwire_t19   T19   VSSA 4f
cwire_t20   T20   VSSA 4f
cwire_t21   T21   VSSA 4f
cwire_t22   T22   VSSA 4f
cwire_t23   T23   VSSA 4f
cwire_t24   T24   VSSA 4f
cwire_t25   T25   VSSA 4f
cwire_t26   T26   VSSA 4f
cwire_t27   T27   VSSA 4f
cwire_t28   T28   VSSA 4f
cwire_t29   T29   VSSA 4f
cwire_t30   T30   VSSA 4f
cwire_t31   T31   VSSA 4f
cwire_t32   T32   VSSA 4f
cwire_t33   T33   VSSA 4f
cwire_t34   T34   VSSA 4f
cwire_t35   T35   VSSA 4f
cwire_t36   T36   VSSA 4f
cwire_t37   T37   VSSA 4f
cwire_t38   T38   VSSA 4f
cwire_t39   T39   VSSA 4f
cwire_t40   T40   VSSA 4f
cwire_t41   T41   VSSA 4f
cwire_t42   T42   VSSA 4f
cwire_t43   T43   VSSA 4f
cwire_t44   T44   VSSA 4f
cwire_t45   T45   VSSA 4f
cwire_t46   T46   VSSA 4f
cwire_t47   T47   VSSA 4f
cwire_t48   T48   VSSA 4f
cwire_t49   T49   VSSA 4f
cwire_t50   T50   VSSA 4f
cwire_t51   T51   VSSA 4f
cwire_t52   T52   VSSA 4f
cwire_t53   T53   VSSA 4f
cwire_t54   T54   VSSA 4f
cwire_t55   T55   VSSA 4f
cwire_t56   T56   VSSA 4f
cwire_t57   T57   VSSA 4f
cwire_t58   T58   VSSA 4f
cwire_t59   T59   VSSA 4f
cwire_t60   T60   VSSA 4f
cwire_t61   T61   VSSA 4f
cwire_t62   T62   VSSA 4f
cwire_t63   T63   VSSA 4f
cwire_t64   T64   VSSA 4f
cwire_t65   T65   VSSA 4f
cwire_t66   T66   VSSA 4f
cwire_t67   T67   VSSA 4f
cwire_t68   T68   VSSA 4f
cwire_t69   T69   VSSA 4f
cwire_t70   T70   VSSA 4f
cwire_t71   T71   VSSA 4f
cwire_t72   T72   VSSA 4f
cwire_t73   T73   VSSA 4f
cwire_t74   T74   VSSA 4f
cwire_t75   T75   VSSA 4f
cwire_t76   T76   VSSA 4f
cwire_t77   T77   VSSA 4f
cwire_t78   T78   VSSA 4f
cwire_t79   T79   VSSA 4f
cwire_t80   T80   VSSA 4f
cwire_t81   T81   VSSA 4f
cwire_t82   T82   VSSA 4f
cwire_t83   T83   VSSA 4f
cwire_t84   T84   VSSA 4f
cwire_t85   T85   VSSA 4f
cwire_t86   T86   VSSA 4f
cwire_t87   T87   VSSA 4f
cwire_t88   T88   VSSA 4f
cwire_t89   T89   VSSA 4f
cwire_t90   T90   VSSA 4f
cwire_t91   T91   VSSA 4f
cwire_t92   T92   VSSA 4f
cwire_t93   T93   VSSA 4f
cwire_t94   T94   VSSA 4f
cwire_t95   T95   VSSA 4f
cwire_t96   T96   VSSA 4f
cwire_t97   T97   VSSA 4f
cwire_t98   T98   VSSA 4f
cwire_t99   T99   VSSA 4f
cwire_t100  T100  VSSA 4f
cwire_t101  T101  VSSA 4f
cwire_t102  T102  VSSA 4f
cwire_t103  T103  VSSA 4f
cwire_t104  T104  VSSA 4f
cwire_t105  T105  VSSA 4f
cwire_t106  T106  VSSA 4f
cwire_t107  T107  VSSA 4f
cwire_t108  T108  VSSA 4f
cwire_t109  T109  VSSA 4f
cwire_t110  T110  VSSA 4f
cwire_t111  T111  VSSA 4f
cwire_t112  T112  VSSA 4f
cwire_t113  T113  VSSA 4f
cwire_t114  T114  VSSA 4f
cwire_t115  T115  VSSA 4f
cwire_t116  T116  VSSA 4f
cwire_t117  T117  VSSA 4f
cwire_t118  T118  VSSA 4f
cwire_t119  T119  VSSA 4f
cwire_t120  T120  VSSA 4f
cwire_t121  T121  VSSA 4f
cwire_t122  T122  VSSA 4f
cwire_t123  T123  VSSA 4f
cwire_t124  T124  VSSA 4f
cwire_t125  T125  VSSA 4f
cwire_t126  T126  VSSA 4f
cwire_t127  T127  VSSA 4f
cwire_t128  T128  VSSA 4f
cwire_sel0    SEL0    VSSA 4f
cwire_sel1    SEL1    VSSA 4f
cwire_sel2    SEL2    VSSA 4f
cwire_sel3    SEL3    VSSA 4f
cwire_sel4    SEL4    VSSA 4f
cwire_sel5    SEL5    VSSA 4f
cwire_sel6    SEL6    VSSA 4f
cwire_sel7    SEL7    VSSA 4f
cwire_sel8    SEL8    VSSA 4f
cwire_sel9    SEL9    VSSA 4f
cwire_sel10   SEL10   VSSA 4f
cwire_sel11   SEL11   VSSA 4f
cwire_sel12   SEL12   VSSA 4f
cwire_sel13   SEL13   VSSA 4f
cwire_sel14   SEL14   VSSA 4f
cwire_sel15   SEL15   VSSA 4f
cwire_sel16   SEL16   VSSA 4f
cwire_sel17   SEL17   VSSA 4f
cwire_sel18   SEL18   VSSA 4f
cwire_sel19   SEL19   VSSA 4f
cwire_sel20   SEL20   VSSA 4f
cwire_sel21   SEL21   VSSA 4f
cwire_sel22   SEL22   VSSA 4f
cwire_sel23   SEL23   VSSA 4f
cwire_sel24   SEL24   VSSA 4f
cwire_sel25   SEL25   VSSA 4f
cwire_sel26   SEL26   VSSA 4f
cwire_sel27   SEL27   VSSA 4f
cwire_sel28   SEL28   VSSA 4f
cwire_sel29   SEL29   VSSA 4f
cwire_sel30   SEL30   VSSA 4f
cwire_sel31   SEL31   VSSA 4f
cwire_sel32   SEL32   VSSA 4f
cwire_sel33   SEL33   VSSA 4f
cwire_sel34   SEL34   VSSA 4f
cwire_sel35   SEL35   VSSA 4f
cwire_sel36   SEL36   VSSA 4f
cwire_sel37   SEL37   VSSA 4f
cwire_sel38   SEL38   VSSA 4f
cwire_sel39   SEL39   VSSA 4f
cwire_sel40   SEL40   VSSA 4f
cwire_sel41   SEL41   VSSA 4f
cwire_sel42   SEL42   VSSA 4f
cwire_sel43   SEL43   VSSA 4f
cwire_sel44   SEL44   VSSA 4f
cwire_sel45   SEL45   VSSA 4f
cwire_sel46   SEL46   VSSA 4f
cwire_sel47   SEL47   VSSA 4f
cwire_sel48   SEL48   VSSA 4f
cwire_sel49   SEL49   VSSA 4f
cwire_sel50   SEL50   VSSA 4f
cwire_sel51   SEL51   VSSA 4f
cwire_sel52   SEL52   VSSA 4f
cwire_sel53   SEL53   VSSA 4f
cwire_sel54   SEL54   VSSA 4f
cwire_sel55   SEL55   VSSA 4f
cwire_sel56   SEL56   VSSA 4f
cwire_sel57   SEL57   VSSA 4f
cwire_sel58   SEL58   VSSA 4f
cwire_sel59   SEL59   VSSA 4f
cwire_sel60   SEL60   VSSA 4f
cwire_sel61   SEL61   VSSA 4f
cwire_sel62   SEL62   VSSA 4f
cwire_sel63   SEL63   VSSA 4f
cwire_sel64   SEL64   VSSA 4f
cwire_sel65   SEL65   VSSA 4f
cwire_sel66   SEL66   VSSA 4f
cwire_sel67   SEL67   VSSA 4f
cwire_sel68   SEL68   VSSA 4f
cwire_sel69   SEL69   VSSA 4f
cwire_sel70   SEL70   VSSA 4f
cwire_sel71   SEL71   VSSA 4f
cwire_sel72   SEL72   VSSA 4f
cwire_sel73   SEL73   VSSA 4f
cwire_sel74   SEL74   VSSA 4f
cwire_sel75   SEL75   VSSA 4f
cwire_sel76   SEL76   VSSA 4f
cwire_sel77   SEL77   VSSA 4f
cwire_sel78   SEL78   VSSA 4f
cwire_sel79   SEL79   VSSA 4f
cwire_sel80   SEL80   VSSA 4f
cwire_sel81   SEL81   VSSA 4f
cwire_sel82   SEL82   VSSA 4f
cwire_sel83   SEL83   VSSA 4f
cwire_sel84   SEL84   VSSA 4f
cwire_sel85   SEL85   VSSA 4f
cwire_sel86   SEL86   VSSA 4f
cwire_sel87   SEL87   VSSA 4f
cwire_sel88   SEL88   VSSA 4f
cwire_sel89   SEL89   VSSA 4f
cwire_sel90   SEL90   VSSA 4f
cwire_sel91   SEL91   VSSA 4f
cwire_sel92   SEL92   VSSA 4f
cwire_sel93   SEL93   VSSA 4f
cwire_sel94   SEL94   VSSA 4f
cwire_sel95   SEL95   VSSA 4f
cwire_sel96   SEL96   VSSA 4f
cwire_sel97   SEL97   VSSA 4f
cwire_sel98   SEL98   VSSA 4f
cwire_sel99   SEL99   VSSA 4f
cwire_sel100  SEL100  VSSA 4f
cwire_sel101  SEL101  VSSA 4f
cwire_sel102  SEL102  VSSA 4f
cwire_sel103  SEL103  VSSA 4f
cwire_sel104  SEL104  VSSA 4f
cwire_sel105  SEL105  VSSA 4f
cwire_sel106  SEL106  VSSA 4f
cwire_sel107  SEL107  VSSA 4f
cwire_sel108  SEL108  VSSA 4f
cwire_sel109  SEL109  VSSA 4f
cwire_sel110  SEL110  VSSA 4f
cwire_sel111  SEL111  VSSA 4f
cwire_sel112  SEL112  VSSA 4f
cwire_sel113  SEL113  VSSA 4f
cwire_sel114  SEL114  VSSA 4f
cwire_sel115  SEL115  VSSA 4f
cwire_sel116  SEL116  VSSA 4f
cwire_sel117  SEL117  VSSA 4f
cwire_sel118  SEL118  VSSA 4f
cwire_sel119  SEL119  VSSA 4f
cwire_sel120  SEL120  VSSA 4f
cwire_sel121  SEL121  VSSA 4f
cwire_sel122  SEL122  VSSA 4f
cwire_sel123  SEL123  VSSA 4f
cwire_sel124  SEL124  VSSA 4f
cwire_sel125  SEL125  VSSA 4f
cwire_sel126  SEL126  VSSA 4f
cwire_sel127  SEL127  VSSA 4f
.ends adc_core
