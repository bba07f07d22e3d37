* bench transmitter output network
* drvp/drvn are the driver's open-circuit legs (the bench's PWL sources); 50 ohm per leg
* into 100 ohm gives 800 mVppd from +-400 mV per leg about the common mode

.subckt tx_bench drvp drvn padp padn
rsrcp drvp padp 50
rsrcn drvn padn 50
cpadp padp 0 200f
cpadn padn 0 200f
.ends tx_bench
