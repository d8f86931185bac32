# Not a kit cell: the closest kit cell of each flintmux row cell

Written by `python -m flintmux.verify.xor --write` (method in the module's docstring): XOR of
Activ, GatPoly, Metal1 against every cell of sg13g2_stdcell and sg13g2_io, 8 orientations,
origin and bounding-box alignment. Fraction = XOR area / the cell's own area on those layers;
below 0.25 a cell is a near copy and fails. tests/test_not_kit_cell.py computes the
same XOR in `make check` and fails while this file differs from it.

| cell | closest kit cell | orientation | aligned | XOR um2 | fraction | Activ um2 | GatPoly um2 | Metal1 um2 |
|---|---|---|---|---|---|---|---|---|
| flintmux_dly2_1 | sg13g2_stdcell/sg13g2_or2_2 | r0 | origin | 7.3950 | 0.5514 | 0.6942 | 3.5038 | 3.1971 |
| flintmux_dly4_1 | sg13g2_stdcell/sg13g2_fill_8 | r180 | bbox | 16.1096 | 0.7268 | 5.4782 | 5.6988 | 4.9326 |
| flintmux_dly8_1 | sg13g2_stdcell/sg13g2_dlygate4sd3_1 | m90 | bbox | 29.6131 | 0.8223 | 11.4196 | 6.4874 | 11.7060 |
| flintmux_dlybias_1 | sg13g2_stdcell/sg13g2_or2_2 | r0 | origin | 7.8856 | 0.6602 | 1.5777 | 2.6582 | 3.6498 |
| flintmux_dlyt_1 | sg13g2_stdcell/sg13g2_fill_8 | r180 | bbox | 17.1526 | 0.7353 | 6.3112 | 3.3336 | 7.5078 |
| flintmux_mux2tg_1 | sg13g2_stdcell/sg13g2_and4_2 | r0 | origin | 13.5850 | 0.6406 | 3.6764 | 3.2133 | 6.6952 |
| flintmux_mux2tg_2 | sg13g2_stdcell/sg13g2_mux2_2 | r0 | origin | 14.6874 | 0.6247 | 4.3498 | 3.5817 | 6.7559 |
| flintmux_mux2tg_4 | sg13g2_stdcell/sg13g2_ebufn_4 | r0 | origin | 20.0542 | 0.6584 | 6.1615 | 5.3604 | 8.5324 |
| flintmux_mux2ti_1 | sg13g2_stdcell/sg13g2_or3_2 | r0 | origin | 8.1715 | 0.4890 | 2.3358 | 1.7290 | 4.1066 |
| flintmux_mux2ti_2 | sg13g2_stdcell/sg13g2_or4_2 | r0 | origin | 10.2478 | 0.5342 | 2.9423 | 3.2116 | 4.0939 |
| flintmux_mux2ti_4 | sg13g2_stdcell/sg13g2_or4_2 | r0 | origin | 15.0333 | 0.6178 | 5.3939 | 3.9135 | 5.7259 |
| flintmux_sermux_1 | sg13g2_stdcell/sg13g2_sdfrbp_2 | r0 | origin | 157.8061 | 0.8621 | 61.5887 | 28.5402 | 67.6773 |
| flintmux_sermux_2 | sg13g2_stdcell/sg13g2_sdfrbp_1 | m90 | bbox | 163.4078 | 0.8681 | 65.3422 | 29.1835 | 68.8822 |
| flintmux_tbuf_1 | sg13g2_stdcell/sg13g2_or4_2 | r0 | origin | 9.7107 | 0.5441 | 2.3722 | 2.3051 | 5.0335 |
| flintmux_tbuf_16 | sg13g2_stdcell/sg13g2_inv_16 | r0 | origin | 26.5774 | 0.5093 | 5.4060 | 9.4338 | 11.7376 |
| flintmux_tbuf_4 | sg13g2_stdcell/sg13g2_and4_1 | r0 | origin | 16.2248 | 0.6130 | 6.2768 | 2.9994 | 6.9487 |
| flintmux_tinv_1 | sg13g2_stdcell/sg13g2_or2_1 | m90 | bbox | 4.2064 | 0.4192 | 0.4776 | 1.6062 | 2.1226 |
| flintmux_tinv_16 | sg13g2_stdcell/sg13g2_inv_16 | m90 | bbox | 20.7055 | 0.5309 | 5.2760 | 5.2962 | 10.1333 |
| flintmux_tinv_4 | sg13g2_stdcell/sg13g2_einvn_2 | r0 | origin | 13.7412 | 0.5656 | 4.6891 | 2.7959 | 6.2562 |

- ours: 0.4192 .. 0.8681 of their own area (closest flintmux_tinv_1 ~ sg13g2_stdcell/sg13g2_or2_1; farthest flintmux_sermux_2 ~ sg13g2_stdcell/sg13g2_sdfrbp_1); near copy below 0.25
