* include that does not exist
.include kistack_absent.spice
.end
