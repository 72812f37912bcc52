* Miniature models for every corner
.option scale=1.0u
.include "tt/nominal.spice"
