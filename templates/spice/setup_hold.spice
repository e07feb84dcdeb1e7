@TITLE@
.lib @MODELS@ @SECTION@
.include @NETLIST@
@OPTIONS@
.temp @TEMPERATURE@

* SUPPLIES
@SUPPLIES@

* CLOCK, DATA AND SIDE INPUTS
* The inputs keep the cell's pin order, because the cache key hashes the deck lines in order.
* The clock or enable is a pulse train and the data pin a PWL holding both captures. Every other
* input sits at its side level, or starts with its clear asserted and releases it.
@INPUTS@

* CELL AND LOAD
xdut @PORTS@ @CELL@
cload @OUTPUT@ 0 @LOAD@
.end
