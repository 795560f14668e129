* loop: includes itself
.include loop.lib
