set text x
while 1 {
    append text $text
}
list name memory_doubling
