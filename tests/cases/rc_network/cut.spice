* c__q and c__r are joined to each other but not to c: the first cut-off node by name is c__q
R1 c c__p 10
R2 c__q c__r 10
