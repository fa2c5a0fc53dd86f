* Haaxo drawn core: amplifier, capacitor banks, regulator and bias

.subckt haaxo_core XI XO IBIAS EN RANGE BOOST0 BOOST1 BOOST2 BOOST3 BOOST4 BOOST5 BOOST6 BOOST7
+ BIAS_OK AMP_OK VDD VSS
xamplifier XI XO EN CUT PBIAS PRANGE PBOOST0 PBOOST1 PBOOST2 PBOOST3 PBOOST4 PBOOST5 PBOOST6 PBOOST7
+ VDD VSS haaxo_amplifier
xcapacitors XI XO VDD VSS haaxo_capacitors
xregulator XI NBIAS CUT EN BIAS_OK AMP_OK VDD VSS haaxo_regulator
xbias IBIAS EN RANGE BOOST0 BOOST1 BOOST2 BOOST3 BOOST4 BOOST5 BOOST6 BOOST7 CUT NBIAS
+ PBIAS PRANGE PBOOST0 PBOOST1 PBOOST2 PBOOST3 PBOOST4 PBOOST5 PBOOST6 PBOOST7 BIAS_OK VDD VSS haaxo_bias
.ends haaxo_core
