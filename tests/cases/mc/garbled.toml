[[spec]
name = "offset
