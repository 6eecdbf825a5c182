* Square LO of 1 V peak-to-peak a side with 50 ps edges at 1.75 GHz, for the model's Fourier test
vlop losrc_p 0 pwl(0 0 25p 0.5 260.714p 0.5 310.714p -0.5 546.429p -0.5 596.429p 0.5) r=25p
