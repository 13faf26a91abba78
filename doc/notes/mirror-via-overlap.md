# Via1 on generator strips failed the overlap rule

The kit's MOS generator draws each source and drain strip as 0.23 um of metal1. A 0.26 um via1 dropped on such a strip meets the 0.055 um enclosure, but Magic wants 0.085 um on one pair of opposite sides (via.5a), and the strip is narrower than the via. The first drawing of `lna_mirror` had 968 such errors in Magic's full DRC, plus 9 of the matching met2 rule where a track ended on a via, and 3 met1.6 errors on the lower gate pad of xmciref, which is too small alone at L = 0.15 um.

Fix: every via1 in `layout/lna_mirror.tcl` is drawn with a metal1 patch that runs 0.03 um beyond it along the strip and a metal2 patch that runs 0.03 um beyond it across, and xmciref has no lower gate contact. Magic's DRC and the KLayout deck then report no violation.

The same rule caught the drain via of xmn3 in the core's follower group (8 errors), where the strip of the 2 um long device is narrower still. It has the same metal1 patch.
