* r
