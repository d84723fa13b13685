* top  Deck with nested includes
.param code=62 trim=1
.include harness.inc
.end
