# Band code and vctrl that the loop bench starts from at each corner, as the logic would hold them
# after its band search. Read from the oscillator's band tables (doc/runs/osc_bands_*.txt).
[tt]
band = 8
vctrl = 0.9

[ss_hot]
band = 20
vctrl = 0.9

[ff_cold]
band = 3
vctrl = 0.9
