.subckt tansy_mixer RFP RFN LOP LON IFP IFN IREF RANGE TRIMA2 TRIMA1 TRIMA0 TRIMB2 TRIMB1 TRIMB0 VDD VSS

* BLOCKS
xcore RFP RFN LOAP LOAN LOBP LOBN IFP IFN IREF RANGE IBLO VDD VSS tansy_core
xload IFP IFN RANGE VDD VSS tansy_load
xlodrv LOP LON IBLO TRIMA2 TRIMA1 TRIMA0 TRIMB2 TRIMB1 TRIMB0 LOAP LOAN LOBP LOBN VDD VSS tansy_lodrv

* WIRE ESTIMATES
* The four gate lines run about 40 um from the driver to the quad on metal 2, matched in length.
Cwloap LOAP VSS 8f $ wire estimate
Cwloan LOAN VSS 8f $ wire estimate
Cwlobp LOBP VSS 8f $ wire estimate
Cwlobn LOBN VSS 8f $ wire estimate
Cwifp IFP VSS 15f $ wire estimate, core to load and pin
Cwifn IFN VSS 15f $ wire estimate, core to load and pin
Cwiblo IBLO VSS 10f $ wire estimate, bias line to the driver
.ends
