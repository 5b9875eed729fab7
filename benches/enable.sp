* en held high, through the same pin drive as the code
Ven en_drive 0 {vdd}
Ren en_drive en 1k
