cell tcase_word
m1 {fingers eight}
