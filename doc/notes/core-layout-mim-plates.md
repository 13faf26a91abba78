# Met3 wiring next to the MIM bottom plates

Every MIM in the core has its bottom plate on met3, which runs 0.2 um past the cap layer on three sides and 1.7 um on the side of its contact strip. In the first draw of `lna_core`, the vb2 feed to the bypass cap Cb2 was a met3 strap that ran into Cb2's plate area. Cb2's bottom plate is vdd, so this would have shorted vb2 to vdd. DRC caught it as capm.11 (Magic, unrelated met3 within 1.34 um of the cap) and capm.2b (KLayout, 1.2 um from the bottom plate). In the same run a via2 that fed d1 into the Cc bottom plate sat under the cap layer (capm.8).

Fix: a wire to a top plate stops on met3 at least 1.5 um short of the bottom plate and reaches the top plate on met4. A wire to a bottom plate joins it on met3 outside the cap layer, with its via2 below the plate.
