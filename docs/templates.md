# Row templates

Generated from templates/*.yaml by `python -m dorow docs`; do not edit by hand.
Every value is in um and carries the kit's rule name where a rule sets it.

## Row, site, rails, tracks

| | hd272 (source) | hs333 (target) |
|---|---|---|
| SITE name | dorow_hd272_site | dorow_hs333_site |
| site width x row height | 0.46 x 2.72 | 0.48 x 3.33 |
| grid (x.1b) | 0.005 | 0.005 |
| met1 rail width (m1.1) | 0.49 | 0.48 |
| li1 rail height (li.1) | 0.17 | 0.17 |
| rail mcon pitch (ct.2) / offset | 0.46 / 0.23 | 0.48 / 0.24 |
| li1 tracks x pitch/offset, y pitch/offset (pins) | 0.46/0.23, 0.34/0.17 | 0.48/0.24, 0.37/0.185 |
| met1 tracks x pitch/offset, y pitch/offset | 0.34/0.17, 0.34/0.17 | 0.37/0.185, 0.37/0.185 |
| met2 tracks x pitch/offset, y pitch/offset | 0.46/0.23, 0.46/0.23 | 0.48/0.24, 0.48/0.24 |
| met3 tracks x pitch/offset, y pitch/offset | 0.68/0.34, 0.68/0.34 | 0.74/0.37, 0.74/0.37 |
| met4 tracks x pitch/offset, y pitch/offset | 0.92/0.46, 0.92/0.46 | 0.96/0.48, 0.96/0.48 |
| met5 tracks x pitch/offset, y pitch/offset | 3.4/1.7, 3.4/1.7 | 3.33/1.665, 3.33/1.665 |

## Wells, implants (y edges) and taps

| | hd272 (source) | hs333 (target) |
|---|---|---|
| nwell y (nwell.1 width 0.84 min) | 1.305 .. 2.91, x +/- 0.19 | 1.66 .. 3.52, x +/- 0.19 |
| pwell (label layer) y | -0.085 .. 1.015 | -0.085 .. 1.37 |
| logic cells nsdm y | -0.19 .. 1.305 | -0.19 .. 1.66 |
| logic cells psdm y | 1.305 .. 2.91 | 1.66 .. 3.52 |
| logic cells hvtp y | 1.305 .. 2.72 | 1.66 .. 3.33 |
| tap cells nsdm y | -0.19 .. 0.19, 0.925 .. 2.53 | -0.19 .. 0.19, 1.28 .. 3.14 |
| tap cells psdm y | 0.19 .. 0.925, 2.53 .. 2.91 | 0.19 .. 1.28, 3.14 .. 3.52 |
| tap cells hvtp y | - | - |
| max diffusion to tap (LU.2) | 15 | 15 |
| tapcell distance | 14 | 14 |
| anchor rail_bottom_inner | 0.245 | 0.24 |
| anchor nwell_bottom | 1.305 | 1.66 |
| anchor rail_top_inner | 2.475 | 3.09 |
| anchor row_top | 2.72 | 3.33 |

## Abutment (half spacing kept from the left and right cell edge)

| | hd272 (source) | hs333 (target) |
|---|---|---|
| diff (difftap.3) | 0.135 | 0.135 |
| poly (poly.2) | 0.105 | 0.105 |
| li (li.3) | 0.085 | 0.085 |
| m1 (m1.2) | 0.07 | 0.07 |
| licon (licon.2) | 0.085 | 0.085 |
| mcon (ct.2) | 0.095 | 0.095 |
| pgate (hvtp.4) | 0.18 | 0.18 |
| pgate_hvt (hvtp.4) | 0.18 | 0.18 |

## Rules the compactor keeps

| rule | kind | layers | hd272 | hs333 |
|---|---|---|---|---|
| difftap.1 | width | diff | 0.15 | 0.15 |
| difftap.3 | spacing | diff / diff | 0.27 | 0.27 |
| poly.1a | width | poly | 0.15 | 0.15 |
| poly.2 | spacing | poly / poly | 0.21 | 0.21 |
| poly.4 | spacing | poly / diff | 0.075 | 0.075 |
| poly.7 | enclosure | diff around gate | 0.25 | 0.25 |
| licon.1 | exact | licon | 0.17 | 0.17 |
| licon.2 | spacing | licon / licon | 0.17 | 0.17 |
| licon.5a | enclosure | diff around licon_diff | 0.04 | 0.04 |
| licon.5c | enclosure_directional | diff around licon_diff | 0.06 | 0.06 |
| licon.7 | enclosure_directional | tapdiff around licon_tap | 0.12 | 0.12 |
| licon.8 | enclosure | poly around licon_poly | 0.05 | 0.05 |
| licon.8a | enclosure_directional | poly around licon_poly | 0.08 | 0.08 |
| licon.11 | spacing | licon_diff / gate | 0.05 | 0.05 |
| licon.14 | spacing | licon_poly / diff | 0.19 | 0.19 |
| li.1 | width | li | 0.17 | 0.17 |
| li.3 | spacing | li / li | 0.17 | 0.17 |
| li.5 | enclosure_directional | li around licon | 0.08 | 0.08 |
| li.6 | area | li | 0.0561 | 0.0561 |
| ct.1 | exact | mcon | 0.17 | 0.17 |
| ct.2 | spacing | mcon / mcon | 0.19 | 0.19 |
| m1.1 | width | m1 | 0.14 | 0.14 |
| m1.2 | spacing | m1 / m1 | 0.14 | 0.14 |
| m1.4 | enclosure | m1 around mcon | 0.03 | 0.03 |
| m1.5 | enclosure_directional | m1 around mcon | 0.06 | 0.06 |
| m1.6 | area | m1 | 0.083 | 0.083 |
| hvtp.1 | width | hvtp | 0.38 | 0.38 |
| hvtp.2 | spacing | hvtp / hvtp | 0.38 | 0.38 |
| hvtp.4 | spacing | pgate_hvt / pgate | 0.36 | 0.36 |
