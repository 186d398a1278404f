# Band code and vctrl that the loop bench starts from at each corner, as the logic would hold them
# after its band search. Taken from open-loop runs of the whole top-level deck (pump off, vctrl held
# on the filter): the band nearest 600 MHz at vmid, and vctrl moved toward 600 MHz by
# the oscillator gain that the pdcp bench measured at that corner.
[tt]
band = 5         # 604.8 MHz at vmid, Kv 78 MHz/V
vctrl = 0.84

[ss_hot]
band = 5         # 602.2 MHz at vmid, Kv 64 MHz/V
vctrl = 0.82

[ff_cold]
band = 4         # 606.1 MHz at vmid, Kv 90 MHz/V
vctrl = 0.877
