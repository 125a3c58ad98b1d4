* hortune bench references

.param vcm=0.82 vcal=0.77 vthr=1.181
