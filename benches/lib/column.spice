* Estimated column bias wire
* about 4.8 mm of metal 2 for 480 rows, one pi section
.subckt fujev_column_wire A B
CA A 0 0.25p
RW A B 500
CB B 0 0.25p
.ends fujev_column_wire
