* own lib: a model library that is not the kit's
.lib bridge_models.lib typical
Vone one 0 1.5
Rone one 0 1k
.end
