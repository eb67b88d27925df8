[small_flop]
outputs = ["Q"
