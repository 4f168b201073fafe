.param nested=1
