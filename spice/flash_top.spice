* ==============================================================================
* flash_top.spice  converter macro: analog core and its logic
* ==============================================================================
* The logic runs in ngspice through d_cosim behind the bridges of logic_cosim.
* Its outputs move after the latest clock-to-output delay that OpenSTA gives
* for the routed logic with the Liberty of the run's process and temperature:
* 3.66 ns at ss_n40C_1v60, 1.71 ns at tt_025C_1v80 and 1.15 ns at
* ff_100C_1v95.  The process is read from the kit's oxide thickness parameter.
* The project's ss corners lie at 0 C, nearer -40 C than 100 C, and its ff
* corners at 85 C.

.subckt flash_top VDDA VSSA VINP VINN VREFH VREFL IBIAS CLK PD RST_N CAL_START CODE4 CODE3 CODE2
+ CODE1 CODE0 CAL_DONE TRIM31 TRIM30 TRIM29 TRIM28 TRIM27 TRIM26 TRIM25 TRIM24 TRIM23 TRIM22 TRIM21
+ TRIM20 TRIM19 TRIM18 TRIM17 TRIM16 TRIM15 TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 TRIM9 TRIM8 TRIM7
+ TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

xcore VDDA VSSA VINP VINN VREFH VREFL IBIAS CLK CORE_PD CAL SEL127 SEL126 SEL125 SEL124 SEL123 SEL122
+ SEL121 SEL120 SEL119 SEL118 SEL117 SEL116 SEL115 SEL114 SEL113 SEL112 SEL111 SEL110 SEL109 SEL108
+ SEL107 SEL106 SEL105 SEL104 SEL103 SEL102 SEL101 SEL100 SEL99 SEL98 SEL97 SEL96 SEL95 SEL94 SEL93
+ SEL92 SEL91 SEL90 SEL89 SEL88 SEL87 SEL86 SEL85 SEL84 SEL83 SEL82 SEL81 SEL80 SEL79 SEL78 SEL77
+ SEL76 SEL75 SEL74 SEL73 SEL72 SEL71 SEL70 SEL69 SEL68 SEL67 SEL66 SEL65 SEL64 SEL63 SEL62 SEL61
+ SEL60 SEL59 SEL58 SEL57 SEL56 SEL55 SEL54 SEL53 SEL52 SEL51 SEL50 SEL49 SEL48 SEL47 SEL46 SEL45
+ SEL44 SEL43 SEL42 SEL41 SEL40 SEL39 SEL38 SEL37 SEL36 SEL35 SEL34 SEL33 SEL32 SEL31 SEL30 SEL29
+ SEL28 SEL27 SEL26 SEL25 SEL24 SEL23 SEL22 SEL21 SEL20 SEL19 SEL18 SEL17 SEL16 SEL15 SEL14 SEL13
+ SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 THERM31 THERM30 THERM29
+ THERM28 THERM27 THERM26 THERM25 THERM24 THERM23 THERM22 THERM21 THERM20 THERM19 THERM18 THERM17
+ THERM16 THERM15 THERM14 THERM13 THERM12 THERM11 THERM10 THERM9 THERM8 THERM7 THERM6 THERM5 THERM4
+ THERM3 THERM2 THERM1 CLKL adc_core

xlogic CLKL RST_N PD CAL_START THERM31 THERM30 THERM29 THERM28 THERM27 THERM26 THERM25 THERM24
+ THERM23 THERM22 THERM21 THERM20 THERM19 THERM18 THERM17 THERM16 THERM15 THERM14 THERM13 THERM12
+ THERM11 THERM10 THERM9 THERM8 THERM7 THERM6 THERM5 THERM4 THERM3 THERM2 THERM1 CODE4 CODE3 CODE2
+ CODE1 CODE0 CAL CAL_DONE CORE_PD SEL127 SEL126 SEL125 SEL124 SEL123 SEL122 SEL121 SEL120 SEL119 SEL118
+ SEL117 SEL116 SEL115 SEL114 SEL113 SEL112 SEL111 SEL110 SEL109 SEL108 SEL107 SEL106 SEL105 SEL104
+ SEL103 SEL102 SEL101 SEL100 SEL99 SEL98 SEL97 SEL96 SEL95 SEL94 SEL93 SEL92 SEL91 SEL90 SEL89
+ SEL88 SEL87 SEL86 SEL85 SEL84 SEL83 SEL82 SEL81 SEL80 SEL79 SEL78 SEL77 SEL76 SEL75 SEL74 SEL73
+ SEL72 SEL71 SEL70 SEL69 SEL68 SEL67 SEL66 SEL65 SEL64 SEL63 SEL62 SEL61 SEL60 SEL59 SEL58 SEL57
+ SEL56 SEL55 SEL54 SEL53 SEL52 SEL51 SEL50 SEL49 SEL48 SEL47 SEL46 SEL45 SEL44 SEL43 SEL42 SEL41
+ SEL40 SEL39 SEL38 SEL37 SEL36 SEL35 SEL34 SEL33 SEL32 SEL31 SEL30 SEL29 SEL28 SEL27 SEL26 SEL25
+ SEL24 SEL23 SEL22 SEL21 SEL20 SEL19 SEL18 SEL17 SEL16 SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9
+ SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 TRIM31 TRIM30 TRIM29 TRIM28 TRIM27 TRIM26 TRIM25
+ TRIM24 TRIM23 TRIM22 TRIM21 TRIM20 TRIM19 TRIM18 TRIM17 TRIM16 TRIM15 TRIM14 TRIM13 TRIM12 TRIM11
+ TRIM10 TRIM9 TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDA VSSA logic_cosim vdd={vdd}
+ delay={sw_tox_lv_corner > 4.2e-9 ? 3.66n : (sw_tox_lv_corner < 4.1e-9 ? 1.15n : 1.71n)}
.ends flash_top
