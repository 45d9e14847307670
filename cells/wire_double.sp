* Wire load, doubled
.param cwire=0.30f
