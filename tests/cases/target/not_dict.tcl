# the last command returns three words
list name not_dict supply
