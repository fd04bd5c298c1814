# name        turns  d (um)  w (um)  s (um)
spiral_1_40   {turns 1 d 40  w 8 s 4}
spiral_3_100  {turns 3 d 100 w 8 s}
