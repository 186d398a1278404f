# Band code and vctrl that the loop bench starts from at each corner, as the logic would hold them
# after its band search: the band nearest 600 MHz at vmid and vctrl at vmid. They are estimates from
# the design runs of the second cut, scaled to the re-centred dac.
[tt]
band = 6
vctrl = 0.90

[ss_hot]
band = 0
vctrl = 0.855

[ff_cold]
band = 9
vctrl = 0.945
