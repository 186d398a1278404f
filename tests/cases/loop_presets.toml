# Band code and vctrl that the loop bench starts from at each corner, as the logic would hold them
# after its band search: the band nearest 600 MHz at vmid, and the vctrl where that band reaches
# 600 MHz, read linearly between the 0.45 and 1.35 V ends of the osc bench's band table on the third
# cut with its three-segment dac and the fine port on nfet_01v8 and pfet_01v8
# (doc/runs/osc_bands_<corner>.txt). The loop bench's fit run then finds the lock point near it.
[tt]
band = 12
vctrl = 0.864

[ss_hot]
band = 17
vctrl = 0.980

[ff_cold]
band = 2
vctrl = 0.918
