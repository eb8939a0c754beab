# R21: the DRC rules with a case one grid step past and one at the rule through the DRC gates
# (data/targets.yaml's `drc_rules` names the rest, each a row of the unmet list), by their
# names there: faults.yaml's met1 bars (m1.1, m1.2, every cell); tests/test_verify_primitives.py's
# RULES on the kit nand2_1 (li.3, li.1, via.4a) and on the kit fill_8 (the rest but the case's);
# ../shared/cases/c-drc-rules-just-past (poly.2, difftap.3, m2.2, m1.2 abutted, the met2 rail
# keep-out; also LU.2, Magic's drc(full) only). test_verify_primitives checks this list.
drc_rule_cases: [m1.1, m1.2, li.3, li.1, via.4a, licon.2, ct.2, difftap.3, nwell.1, nsdm.1, nsdm.2, psdm.1, psdm.2,
                 poly.1a, difftap.1, m2.1, npc.1, npc.2, lvtn.1a, lvtn.2, hvtp.1, hvtp.2, via.2, via.1a, m2.4,
                 ct.1, m1.4, ct.4, licon.1, licon.5a, licon.8, difftap.8, poly.2, m2.2, met2 rail keep-out]
