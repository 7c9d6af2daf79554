* nothing here
