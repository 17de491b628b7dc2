[worked_example]
"v(1)" = "6"
"v(2)" = "24//5"
