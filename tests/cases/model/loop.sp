* loop  Deck that includes itself
.include loop.sp
