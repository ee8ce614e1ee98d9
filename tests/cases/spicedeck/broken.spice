* broken
.include sub/absent.spice
