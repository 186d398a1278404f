# Band code and vctrl that the loop bench starts from at each corner, as the logic would hold them
# after its band search: the band nearest 600 MHz at vmid, and the vctrl where the loop bench's fit
# run (oscillator with its loads and the divider, settled levels) puts that band at 600 MHz.
[tt]
band = 6
vctrl = 0.912

[ss_hot]
band = 1
vctrl = 0.874

[ff_cold]
band = 8
vctrl = 0.954
