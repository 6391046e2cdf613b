proc deeper {level} {
    deeper [incr level]
}
deeper 0
list name recursion
