* three-pole loop: gain 0.9, three poles at 1 MHz, no unity crossing, sensitivity peak 1.2535 at 1.107 MHz
* The break halves the gain, so the inverting stage gives 1.8.

.param pi=3.141592653589793

* input side
rin stability_y 0 1k

* inverting gain and first pole
eamp amp 0 stability_y 0 -1.8
rpole1 amp pole1 1k
cpole1 pole1 0 {1/(2*pi*1k*1Meg)}

* second pole
ebuffer1 buffer1 0 pole1 0 1
rpole2 buffer1 pole2 1k
cpole2 pole2 0 {1/(2*pi*1k*1Meg)}

* third pole
ebuffer2 buffer2 0 pole2 0 1
rpole3 buffer2 pole3 1k
cpole3 pole3 0 {1/(2*pi*1k*1Meg)}

* output side
eout out 0 pole3 0 1
rout out stability_x 1k
