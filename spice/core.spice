* core: preamp, trim DAC and hysteresis, the drawn cell
.subckt core VDD VSS INP INN OUTA OUT TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] CENTER HYST[1] HYST[0] NBIAS NCAS PBIAS PCAS PDAC
xpreamp VDD VSS INP INN OUTA FOLDP FOLDN NBIAS NCAS PBIAS PCAS preamp
xdac VDD VSS TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] CENTER FOLDP FOLDN PDAC PCAS trim_dac
xhyst VDD VSS OUT HYST[1] HYST[0] FOLDP FOLDN NCAS PCAS PDAC hysteresis
.ends
