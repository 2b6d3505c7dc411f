* loop gain of 0.1 at every frequency, so the sweep never reaches where the loop has died away
* The break halves the gain, so the inverting stage gives 0.2.

rin stability_y 0 1k
eamp out 0 stability_y 0 -0.2
rout out stability_x 1k
