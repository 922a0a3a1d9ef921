* sawrx INB behind its own analog pad, for decks that drive INB

rsourceinb inb_source INBPAD 50
xpadinb 0 PADCORE 0 PADIO INBPAD INB sg13g2_IOPadAnalog
