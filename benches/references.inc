* hortune bench references

.param vcm=0.83 vcal=0.78 vthr=1.176
