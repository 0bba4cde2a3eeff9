.subckt necora vdd vss inp inn outp outn vcm wide_range
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9
+ sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19
+ sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29
+ sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39
+ sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49
+ sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59
+ sel60 sel61 sel62 sel63 sel64 sel65 sel66 sel67 sel68 sel69
+ sel70 sel71 sel72 sel73 sel74 sel75 sel76 sel77 sel78 sel79
+ sel80 sel81 sel82

xcore vdd vss vgn vgp outp outn vcm s1cm s1cm outp outn necora_core

xstringp inp outp vgp vcm wide_range vdd vss
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9
+ sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19
+ sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29
+ sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39
+ sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49
+ sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59
+ sel60 sel61 sel62 sel63 sel64 sel65 sel66 sel67 sel68 sel69
+ sel70 sel71 sel72 sel73 sel74 sel75 sel76 sel77 sel78 sel79
+ sel80 sel81 sel82
+ necora_string

xstringn inn outn vgn vcm wide_range vdd vss
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9
+ sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19
+ sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29
+ sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39
+ sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49
+ sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59
+ sel60 sel61 sel62 sel63 sel64 sel65 sel66 sel67 sel68 sel69
+ sel70 sel71 sel72 sel73 sel74 sel75 sel76 sel77 sel78 sel79
+ sel80 sel81 sel82
+ necora_string

.ends necora
