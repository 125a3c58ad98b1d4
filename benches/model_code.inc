* hortune model bench code
.param code=11
