# Band code and vctrl that the loop bench starts from at each corner, as the logic would hold them
# after its band search: the band nearest 600 MHz at vmid and vctrl moved toward 600 MHz by that
# band's gain. Taken from the oscillator's tuning curves with trim-input loads on its phases
# (0.6, 0.9 and 1.2 V) in the design runs of the second cut.
[tt]
band = 2         # 600 MHz at 0.9 V, Kv 85 MHz/V
vctrl = 0.90

[ss_hot]
band = 0         # 596.5 MHz at 0.9 V, Kv 70 MHz/V
vctrl = 0.95

[ff_cold]
band = 4         # 592.2 MHz at 0.9 V, Kv 98 MHz/V
vctrl = 0.98
