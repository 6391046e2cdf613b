while 1 {
    catch {while 1 {}}
}
list name loop_caught
