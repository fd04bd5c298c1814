# name        turns  d (um)  w (um)  s (um); on one turn s is the space between the terminals
spiral_1_40   {turns 1 d 40  w 8 s 4}
spiral_1_100  {turns 1 d 100 w 8 s 4}
spiral_2_60   {turns 2 d 60  w 8 s 4}
spiral_2_120  {turns 2 d 120 w 8 s 4}
spiral_3_100  {turns 3 d 100 w 8 s 4}
spiral_4_100  {turns 4 d 100 w 4 s 2}
spiral_5_100  {turns 5 d 100 w 5 s 2}
