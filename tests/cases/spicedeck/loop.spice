* loop
.include loop.spice
