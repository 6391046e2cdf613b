.subckt affc INP INN OUT IBIAS VDD VSS
* 20 uS into 1 pF, limited to 3u up and 0.3u down
BGM VSS node I = max(-0.3u, min(3u, 20u * (v(INP) - v(INN))))
CINT node VSS 1p
RINT node VSS 1g
EBUF OUT VSS node VSS 1
* paths for the reference current and the supply
RBIAS IBIAS VSS 100k
RVDD VDD VSS 1meg
.ends
