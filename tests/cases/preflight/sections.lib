* sections: one good and one misnamed model, in separate sections
.lib good
.model nch psp103va type=1
.endl good

.lib bad
.model nch psp103 type=1
.endl bad
