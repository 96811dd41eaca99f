* cells of one corner, typed in for the balance bench's parser
.include balance_core.spice
