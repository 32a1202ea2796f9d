* pads
cpadp rfp 0 0.5p
cpadn rfn 0 0.5p
