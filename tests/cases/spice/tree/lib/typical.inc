.param rtyp=1k
