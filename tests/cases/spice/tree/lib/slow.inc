.param rslow=2k
