[worked_example]
"v(1)" = 6
