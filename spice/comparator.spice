* comparator top level
.subckt comparator VDD VSS INP INN IBIAS FAST TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] CENTER HYST[1] HYST[0] OUT
xbias VDD VSS IBIAS FAST NBIAS NCAS PBIAS PCAS PDAC bias
xcore VDD VSS INP INN OUTA OUT TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] CENTER HYST[1] HYST[0] NBIAS NCAS PBIAS PCAS PDAC core
xstage VDD VSS OUTA OUT2 PBIAS PCAS second_stage
xbuffer VDD VSS OUT2 OUT PBIAS PCAS output_buffer

* wire estimates of the bias lines across the core and of the stage outputs
cwnbias NBIAS VSS 20f
cwncas NCAS VSS 20f
cwpbias PBIAS VSS 20f
cwpcas PCAS VSS 20f
cwpdac PDAC VSS 10f
cwouta OUTA VSS 5f
cwout2 OUT2 VSS 5f
.ends
