* ==============================================================================
* logic_cosim.spice  flash_logic co-simulated through d_cosim
* ==============================================================================

.subckt logic_cosim CLKL RST_N PD CAL_START
+ THERM31 THERM30 THERM29 THERM28 THERM27 THERM26 THERM25 THERM24
+ THERM23 THERM22 THERM21 THERM20 THERM19 THERM18 THERM17 THERM16
+ THERM15 THERM14 THERM13 THERM12 THERM11 THERM10 THERM9 THERM8
+ THERM7 THERM6 THERM5 THERM4 THERM3 THERM2 THERM1
+ CODE4 CODE3 CODE2 CODE1 CODE0 CAL CAL_DONE CORE_PD
+ SEL127 SEL126 SEL125 SEL124 SEL123 SEL122 SEL121 SEL120
+ SEL119 SEL118 SEL117 SEL116 SEL115 SEL114 SEL113 SEL112
+ SEL111 SEL110 SEL109 SEL108 SEL107 SEL106 SEL105 SEL104
+ SEL103 SEL102 SEL101 SEL100 SEL99 SEL98 SEL97 SEL96
+ SEL95 SEL94 SEL93 SEL92 SEL91 SEL90 SEL89 SEL88
+ SEL87 SEL86 SEL85 SEL84 SEL83 SEL82 SEL81 SEL80
+ SEL79 SEL78 SEL77 SEL76 SEL75 SEL74 SEL73 SEL72
+ SEL71 SEL70 SEL69 SEL68 SEL67 SEL66 SEL65 SEL64
+ SEL63 SEL62 SEL61 SEL60 SEL59 SEL58 SEL57 SEL56
+ SEL55 SEL54 SEL53 SEL52 SEL51 SEL50 SEL49 SEL48
+ SEL47 SEL46 SEL45 SEL44 SEL43 SEL42 SEL41 SEL40
+ SEL39 SEL38 SEL37 SEL36 SEL35 SEL34 SEL33 SEL32
+ SEL31 SEL30 SEL29 SEL28 SEL27 SEL26 SEL25 SEL24
+ SEL23 SEL22 SEL21 SEL20 SEL19 SEL18 SEL17 SEL16
+ SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8
+ SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ TRIM31 TRIM30 TRIM29 TRIM28 TRIM27 TRIM26 TRIM25 TRIM24
+ TRIM23 TRIM22 TRIM21 TRIM20 TRIM19 TRIM18 TRIM17 TRIM16
+ TRIM15 TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 TRIM9 TRIM8
+ TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ VDDA VSSA vdd=1.8 delay=300p

* ------------------------------------------------------------------------------
* Bridge models
* ------------------------------------------------------------------------------

.model logic_in  adc_bridge (in_low={vdd/2}  in_high={vdd/2}  rise_delay=10p  fall_delay=10p)
.model logic_out dac_bridge (out_low=0  out_high={vdd}  out_undef={vdd/2}  t_rise=100p  t_fall=100p)

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

* Quoted so that ngspice keeps the case of the path. The sign-off tool
* replaces $ROOT with the project's root.
.model flash_logic d_cosim (simulation="$ROOT/build/cosim/flash_logic_cosim.so"  delay={delay})

acore [
+ d_clkl d_rst_n d_pd d_cal_start d_therm31 d_therm30 d_therm29 d_therm28
+ d_therm27 d_therm26 d_therm25 d_therm24 d_therm23 d_therm22 d_therm21 d_therm20
+ d_therm19 d_therm18 d_therm17 d_therm16 d_therm15 d_therm14 d_therm13 d_therm12
+ d_therm11 d_therm10 d_therm9 d_therm8 d_therm7 d_therm6 d_therm5 d_therm4
+ d_therm3 d_therm2 d_therm1
+ ] [
+ d_code4 d_code3 d_code2 d_code1 d_code0 d_cal d_cal_done d_core_pd d_sel127
+ d_sel126 d_sel125 d_sel124 d_sel123 d_sel122 d_sel121 d_sel120 d_sel119
+ d_sel118 d_sel117 d_sel116 d_sel115 d_sel114 d_sel113 d_sel112 d_sel111
+ d_sel110 d_sel109 d_sel108 d_sel107 d_sel106 d_sel105 d_sel104 d_sel103
+ d_sel102 d_sel101 d_sel100 d_sel99 d_sel98 d_sel97 d_sel96 d_sel95
+ d_sel94 d_sel93 d_sel92 d_sel91 d_sel90 d_sel89 d_sel88 d_sel87
+ d_sel86 d_sel85 d_sel84 d_sel83 d_sel82 d_sel81 d_sel80 d_sel79
+ d_sel78 d_sel77 d_sel76 d_sel75 d_sel74 d_sel73 d_sel72 d_sel71
+ d_sel70 d_sel69 d_sel68 d_sel67 d_sel66 d_sel65 d_sel64 d_sel63
+ d_sel62 d_sel61 d_sel60 d_sel59 d_sel58 d_sel57 d_sel56 d_sel55
+ d_sel54 d_sel53 d_sel52 d_sel51 d_sel50 d_sel49 d_sel48 d_sel47
+ d_sel46 d_sel45 d_sel44 d_sel43 d_sel42 d_sel41 d_sel40 d_sel39
+ d_sel38 d_sel37 d_sel36 d_sel35 d_sel34 d_sel33 d_sel32 d_sel31
+ d_sel30 d_sel29 d_sel28 d_sel27 d_sel26 d_sel25 d_sel24 d_sel23
+ d_sel22 d_sel21 d_sel20 d_sel19 d_sel18 d_sel17 d_sel16 d_sel15
+ d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7
+ d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_trim31
+ d_trim30 d_trim29 d_trim28 d_trim27 d_trim26 d_trim25 d_trim24 d_trim23
+ d_trim22 d_trim21 d_trim20 d_trim19 d_trim18 d_trim17 d_trim16 d_trim15
+ d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim9 d_trim8 d_trim7
+ d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ ] flash_logic

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

ain [
+ CLKL RST_N PD CAL_START THERM31 THERM30 THERM29 THERM28
+ THERM27 THERM26 THERM25 THERM24 THERM23 THERM22 THERM21 THERM20
+ THERM19 THERM18 THERM17 THERM16 THERM15 THERM14 THERM13 THERM12
+ THERM11 THERM10 THERM9 THERM8 THERM7 THERM6 THERM5 THERM4
+ THERM3 THERM2 THERM1
+ ] [
+ d_clkl d_rst_n d_pd d_cal_start d_therm31 d_therm30 d_therm29 d_therm28
+ d_therm27 d_therm26 d_therm25 d_therm24 d_therm23 d_therm22 d_therm21 d_therm20
+ d_therm19 d_therm18 d_therm17 d_therm16 d_therm15 d_therm14 d_therm13 d_therm12
+ d_therm11 d_therm10 d_therm9 d_therm8 d_therm7 d_therm6 d_therm5 d_therm4
+ d_therm3 d_therm2 d_therm1
+ ] logic_in

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

aout [
+ d_code4 d_code3 d_code2 d_code1 d_code0 d_cal d_cal_done d_core_pd d_sel127
+ d_sel126 d_sel125 d_sel124 d_sel123 d_sel122 d_sel121 d_sel120 d_sel119
+ d_sel118 d_sel117 d_sel116 d_sel115 d_sel114 d_sel113 d_sel112 d_sel111
+ d_sel110 d_sel109 d_sel108 d_sel107 d_sel106 d_sel105 d_sel104 d_sel103
+ d_sel102 d_sel101 d_sel100 d_sel99 d_sel98 d_sel97 d_sel96 d_sel95
+ d_sel94 d_sel93 d_sel92 d_sel91 d_sel90 d_sel89 d_sel88 d_sel87
+ d_sel86 d_sel85 d_sel84 d_sel83 d_sel82 d_sel81 d_sel80 d_sel79
+ d_sel78 d_sel77 d_sel76 d_sel75 d_sel74 d_sel73 d_sel72 d_sel71
+ d_sel70 d_sel69 d_sel68 d_sel67 d_sel66 d_sel65 d_sel64 d_sel63
+ d_sel62 d_sel61 d_sel60 d_sel59 d_sel58 d_sel57 d_sel56 d_sel55
+ d_sel54 d_sel53 d_sel52 d_sel51 d_sel50 d_sel49 d_sel48 d_sel47
+ d_sel46 d_sel45 d_sel44 d_sel43 d_sel42 d_sel41 d_sel40 d_sel39
+ d_sel38 d_sel37 d_sel36 d_sel35 d_sel34 d_sel33 d_sel32 d_sel31
+ d_sel30 d_sel29 d_sel28 d_sel27 d_sel26 d_sel25 d_sel24 d_sel23
+ d_sel22 d_sel21 d_sel20 d_sel19 d_sel18 d_sel17 d_sel16 d_sel15
+ d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7
+ d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_trim31
+ d_trim30 d_trim29 d_trim28 d_trim27 d_trim26 d_trim25 d_trim24 d_trim23
+ d_trim22 d_trim21 d_trim20 d_trim19 d_trim18 d_trim17 d_trim16 d_trim15
+ d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim9 d_trim8 d_trim7
+ d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ ] [
+ CODE4 CODE3 CODE2 CODE1 CODE0 CAL CAL_DONE CORE_PD SEL127
+ SEL126 SEL125 SEL124 SEL123 SEL122 SEL121 SEL120 SEL119
+ SEL118 SEL117 SEL116 SEL115 SEL114 SEL113 SEL112 SEL111
+ SEL110 SEL109 SEL108 SEL107 SEL106 SEL105 SEL104 SEL103
+ SEL102 SEL101 SEL100 SEL99 SEL98 SEL97 SEL96 SEL95
+ SEL94 SEL93 SEL92 SEL91 SEL90 SEL89 SEL88 SEL87
+ SEL86 SEL85 SEL84 SEL83 SEL82 SEL81 SEL80 SEL79
+ SEL78 SEL77 SEL76 SEL75 SEL74 SEL73 SEL72 SEL71
+ SEL70 SEL69 SEL68 SEL67 SEL66 SEL65 SEL64 SEL63
+ SEL62 SEL61 SEL60 SEL59 SEL58 SEL57 SEL56 SEL55
+ SEL54 SEL53 SEL52 SEL51 SEL50 SEL49 SEL48 SEL47
+ SEL46 SEL45 SEL44 SEL43 SEL42 SEL41 SEL40 SEL39
+ SEL38 SEL37 SEL36 SEL35 SEL34 SEL33 SEL32 SEL31
+ SEL30 SEL29 SEL28 SEL27 SEL26 SEL25 SEL24 SEL23
+ SEL22 SEL21 SEL20 SEL19 SEL18 SEL17 SEL16 SEL15
+ SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7
+ SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 TRIM31
+ TRIM30 TRIM29 TRIM28 TRIM27 TRIM26 TRIM25 TRIM24 TRIM23
+ TRIM22 TRIM21 TRIM20 TRIM19 TRIM18 TRIM17 TRIM16 TRIM15
+ TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 TRIM9 TRIM8 TRIM7
+ TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ ] logic_out

.ends logic_cosim
