* LO drive, 1.75 GHz square, 1 V peak-to-peak a side, 50 ps edges
* Each source starts at its mean, so the coupling capacitors start at their
* working charge. The PWL repeats from 25 ps, the top of the first half edge.
vlop losrc_p 0 pwl(0 0 25p 0.5 260.714p 0.5 310.714p -0.5 546.429p -0.5 596.429p 0.5) r=25p
vlon losrc_n 0 pwl(0 0 25p -0.5 260.714p -0.5 310.714p 0.5 546.429p 0.5 596.429p -0.5) r=25p
